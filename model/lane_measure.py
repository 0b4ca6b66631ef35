#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from eye import waveform_eye
from lane_files import increasing, read_table
from measure import Comparison, energy_per_bit_pj, words_to_symbols
from prbs import read_symbols

UI_PS = 500.0
WORD_BITS = 16
ERROR_BITS = 4


# WORDS THAT THE CAPTURE FLOPS TOOK

def crossings(time_s, clock_v, threshold_v, rising=True):
    """Times at which the clock passes the threshold in one direction, interpolated between samples."""
    above = clock_v > threshold_v
    starts = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (threshold_v - clock_v[starts]) / (clock_v[starts + 1] - clock_v[starts])
    return time_s[starts] + fraction * (time_s[starts + 1] - time_s[starts])


def rising_edges(time_s, clock_v, threshold_v):
    return crossings(time_s, clock_v, threshold_v, rising=True)


def captured_words(table, vdd):
    """The 16-bit words and 4 error bits that the capture flops took at each rising edge of clk250.

    Columns: time, clk250, then the flop outputs for word15 .. word0 and err3 .. err0. A flop's output is
    read at the falling edge of clk250 that follows the rising edge on which it took its input."""
    if table.shape[1] != 2 + WORD_BITS + ERROR_BITS:
        raise ValueError(f"expected {2 + WORD_BITS + ERROR_BITS} columns, found {table.shape[1]}")
    time_s, clock_v, bits_v = table[:, 0], table[:, 1], table[:, 2:]
    if np.ptp(clock_v) < 0.5 * vdd:
        raise ValueError("clk250 never swings rail to rail, so no word was taken")
    rising = rising_edges(time_s, clock_v, vdd / 2)
    falling = crossings(time_s, clock_v, vdd / 2, rising=False)
    words, errors, edges = [], [], []
    for edge in rising:
        later = falling[falling > edge]
        if not len(later):
            break
        levels = [np.interp(later[0], time_s, bits_v[:, column]) > vdd / 2 for column in range(bits_v.shape[1])]
        words.append(sum(int(bit) << (WORD_BITS - 1 - index) for index, bit in enumerate(levels[:WORD_BITS])))
        errors.append(levels[WORD_BITS:])
        edges.append(edge)
    if len(words) < 2:
        raise ValueError("fewer than two clk250 edges with a read-out in the record")
    return np.array(edges), words, errors


# COMPARE WINDOW

def compare_window(received, sent, lead, compared):
    """Errors over sent symbols lead .. lead + compared - 1, at the lag with the fewest errors among those
    at which the received stream covers them. Received symbol j is sent symbol j + lag."""
    if lead < 0 or compared < 1 or lead + compared > len(sent):
        raise ValueError(f"sent symbols {lead} .. {lead + compared - 1} are not all in the {len(sent)} sent")
    received = np.asarray(received)
    sent = np.asarray(sent)
    best = None
    for lag in range(lead + compared - len(received), lead + 1):
        window = np.arange(lead, lead + compared)
        errors = int(np.count_nonzero(received[window - lag] != sent[window]))
        if best is None or errors < best.errors:
            best = Comparison(errors, compared, lag)
    if best is None:
        raise ValueError(f"the {len(received)} received symbols cannot cover the {compared} compared")
    return best


# WINDOWS

def measure_window(analog_path, digital_path, symbols_path, start_ps, lead, compared):
    sent = read_symbols(symbols_path)
    analog = increasing(read_table(analog_path, 4))
    digital = increasing(read_table(digital_path, 2 + WORD_BITS + ERROR_BITS))
    vdd = float(np.median(analog[:, 3]))
    _, words, _ = captured_words(digital, vdd)
    result = compare_window(words_to_symbols(words), sent, lead, compared)
    window_start = (start_ps + lead * UI_PS) * 1e-12
    window_stop = (start_ps + (lead + compared) * UI_PS) * 1e-12
    energy = energy_per_bit_pj(analog[:, 0], -analog[:, 2], analog[:, 3], window_start, window_stop)
    eye = waveform_eye(analog[:, 0], analog[:, 1] * 1e3, sent[:lead + compared], start_ps, UI_PS, skip=lead)
    return result, energy, eye


def combine(results):
    """Errors and symbols add up, the energy is the mean of equal windows and the eye is the worst."""
    errors = sum(result.errors for result, _, _ in results)
    symbols = sum(result.symbols for result, _, _ in results)
    energy = sum(energy * result.symbols for result, energy, _ in results) / symbols
    worst = min((eye for _, _, eye in results), key=lambda eye: eye.height_mv)
    width = min(eye.width_ui for _, _, eye in results)
    return errors, symbols, energy, worst, width


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--window", nargs=3, action="append", required=True, metavar=("ANALOG", "DIGITAL", "SYMBOLS"),
                        help="time, slicer input, supply current, supply voltage; time, clk250 and the 20 capture "
                        "flop outputs; sent symbols, one 0..3 a line")
    parser.add_argument("--start-ps", type=float, required=True, help="start of the first symbol at the driver")
    parser.add_argument("--lead", type=int, required=True)
    parser.add_argument("--compared", type=int, required=True)
    parser.add_argument("--model-eye-mv", type=float, required=True)
    args = parser.parse_args(argv)
    results = []
    try:
        for analog, digital, symbols in args.window:
            results.append(measure_window(analog, digital, symbols, args.start_ps, args.lead, args.compared))
    except (OSError, ValueError) as error:
        print(f"lane_measure: {error}", file=sys.stderr)
        return 1

    for number, (result, energy, eye) in enumerate(results):
        print(f"window{number}: {result.errors} errors in {result.symbols} symbols at lag {result.lag}, "
              f"eye {eye.height_mv:.2f} mV by {eye.width_ui:.3f} UI at {eye.center_ps:.1f} ps, {energy:.4f} pJ/bit")
    errors, symbols, energy, worst, width = combine(results)
    print(f"symbol_errors = {errors}")
    print(f"symbols = {symbols}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    print(f"eye_height_mv = {worst.height_mv:.2f}")
    print(f"eye_width_ui = {width:.3f}")
    print(f"eye_center_ps = {worst.center_ps:.1f}")
    if worst.height_mv > 0:
        agreement = abs(args.model_eye_mv - worst.height_mv) / worst.height_mv * 100
        print(f"model_eye_error_pct = {agreement:.2f}")
    else:
        print("lane_measure: the transistor eye is closed, so the model's agreement is not computed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
