#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from eye import STEP_PS, Eye, align, check_waveform, eye_heights, sweep_phases, waveform_eye
from lane_files import increasing, read_table
from measure import Comparison, energy_per_bit_pj, words_to_symbols
from prbs import read_symbols

UI_PS = 500.0
CLOCK_PS = 2 * UI_PS
BANKS = ("even", "odd")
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
    return result, energy, eye, (analog[:, 0], analog[:, 1] * 1e3, sent[:lead + compared])


# EACH BANK AT ITS PLACED PHASE

def bank_eye(records, bank, start_ps, skip, step_ps=STEP_PS):
    """Phases and eye heights of one bank's symbols, over every window's record of (time_s, slicer input mV,
    sent symbols). Symbol 0 of a window starts at start_ps and is an even symbol."""
    phases = None
    samples, levels = [], []
    for time_s, v_mv, symbols in records:
        time_ps, v_mv = check_waveform(time_s, v_mv)
        symbols = np.asarray(symbols)
        lag = align(time_ps, v_mv, symbols, start_ps, UI_PS)
        if phases is None:
            phases = sweep_phases(lag + UI_PS / 2, UI_PS, step_ps)
            first_lag = lag
        elif abs(lag - first_lag) > UI_PS / 4:
            raise ValueError(f"the windows' latencies differ by {abs(lag - first_lag):.0f} ps")
        index = np.arange(len(symbols))
        starts = start_ps + UI_PS * index
        usable = (index >= skip) & (index % 2 == BANKS.index(bank))
        usable &= (starts + phases[0] >= time_ps[0]) & (starts + phases[-1] <= time_ps[-1])
        samples.append(np.interp(starts[usable][None, :] + phases[:, None], time_ps, v_mv))
        levels.append(symbols[usable])
    if phases is None:
        raise ValueError("no window to take the bank's eye from")
    levels = np.concatenate(levels)
    if len(levels) < 32:
        raise ValueError(f"only {len(levels)} {bank} symbols lie inside the windows after the lead-in")
    return phases, eye_heights(np.concatenate(samples, axis=1), levels)


def placement(phases_ps, heights_mv, placed_ps):
    """Worst eye at the placed phase, and the eye centre less the placed phase.

    The centre is the midpoint of the worst eye's width at half its height, which the slicers' own dip at
    the placed phase does not move. It is taken over the whole sweep of two UIs, because a bank's eye may
    stay open for a whole UI and close only on the other bank's symbols. placed_ps is the bank's sampling
    instant after the start of its own symbol. The bank samples once a clock period, so the instant is
    taken within half a period of the centre."""
    center = Eye(phases_ps, heights_mv, UI_PS).half_height_center_ps
    placed = placed_ps + CLOCK_PS * np.round((center - placed_ps) / CLOCK_PS)
    if not phases_ps[0] <= placed <= phases_ps[-1]:
        raise ValueError(f"the placed phase {placed:.1f} ps lies outside the phase sweep")
    height = min(np.interp(placed, phases_ps, heights_mv[:, eye]) for eye in range(heights_mv.shape[1]))
    return float(height), center, center - placed


def combine(results):
    """Errors and symbols add up, the energy is the mean of equal windows and the eye is the worst."""
    errors = sum(result.errors for result, *_ in results)
    symbols = sum(result.symbols for result, *_ in results)
    energy = sum(energy * result.symbols for result, energy, *_ in results) / symbols
    worst = min((eye for _, _, eye, *_ in results), key=lambda eye: eye.height_mv)
    width = min(eye.width_ui for _, _, eye, *_ in results)
    return errors, symbols, energy, worst, width


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--window", nargs=3, action="append", required=True, metavar=("ANALOG", "DIGITAL", "SYMBOLS"),
                        help="time, slicer input, supply current, supply voltage; time, clk250 and the 20 capture "
                        "flop outputs; sent symbols, one 0..3 a line")
    parser.add_argument("--start-ps", type=float, required=True, help="start of the first symbol at the driver")
    parser.add_argument("--lead", type=int, required=True)
    parser.add_argument("--compared", type=int, required=True)
    parser.add_argument("--model-eye-mv", type=float, required=True, help="model's worst eye at its best phase")
    parser.add_argument("--model-eye-placed-mv", type=float, required=True, help="model's worst eye at the placed phase")
    parser.add_argument("--placed-even-ps", type=float, required=True,
                        help="even bank's sampling instant after the start of an even symbol at the driver")
    parser.add_argument("--placed-odd-ps", type=float, required=True,
                        help="odd bank's sampling instant after the start of an odd symbol at the driver")
    args = parser.parse_args(argv)
    results = []
    placed = {}
    try:
        for analog, digital, symbols in args.window:
            results.append(measure_window(analog, digital, symbols, args.start_ps, args.lead, args.compared))
        records = [record for *_, record in results]
        for bank, placed_ps in zip(BANKS, (args.placed_even_ps, args.placed_odd_ps)):
            placed[bank] = placement(*bank_eye(records, bank, args.start_ps, args.lead), placed_ps)
    except (OSError, ValueError) as error:
        print(f"lane_measure: {error}", file=sys.stderr)
        return 1

    for number, (result, energy, eye, _) in enumerate(results):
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

    for bank in BANKS:
        height, center, error = placed[bank]
        print(f"eye_height_placed_{bank}_mv = {height:.2f}")
        print(f"eye_center_{bank}_ps = {center:.1f}")
        print(f"placement_error_{bank}_ps = {error:.1f}")
    placed_height = min(height for height, _, _ in placed.values())
    print(f"eye_height_placed_mv = {placed_height:.2f}")
    if placed_height > 0:
        agreement = abs(args.model_eye_placed_mv - placed_height) / placed_height * 100
        print(f"model_eye_error_placed_pct = {agreement:.2f}")
    else:
        print("lane_measure: the transistor eye is closed at the placed phase, so the model's agreement there is "
              "not computed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
