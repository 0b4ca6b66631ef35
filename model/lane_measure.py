#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from eye import waveform_eye
from lane_files import increasing, read_table
from measure import compare_symbols, energy_per_bit_pj, words_to_symbols
from prbs import read_symbols

UI_PS = 500.0
WORD_BITS = 16
ERROR_BITS = 4


# WORDS AT THE LOGIC'S CLOCK

def rising_edges(time_s, clock_v, threshold_v):
    """Times at which the clock rises through the threshold, interpolated between samples."""
    above = clock_v > threshold_v
    starts = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold_v - clock_v[starts]) / (clock_v[starts + 1] - clock_v[starts])
    return time_s[starts] + fraction * (time_s[starts + 1] - time_s[starts])


def sample_words(table, vdd):
    """The 16-bit words and 4 error bits that a rising-edge register on clk250 takes.

    Columns: time, clk250, word15 .. word0, err3 .. err0."""
    if table.shape[1] != 2 + WORD_BITS + ERROR_BITS:
        raise ValueError(f"expected {2 + WORD_BITS + ERROR_BITS} columns, found {table.shape[1]}")
    time_s, clock_v, bits_v = table[:, 0], table[:, 1], table[:, 2:]
    if np.ptp(clock_v) < 0.5 * vdd:
        raise ValueError("clk250 never swings rail to rail, so no word was taken")
    edges = rising_edges(time_s, clock_v, vdd / 2)
    words, errors = [], []
    for edge in edges:
        levels = [np.interp(edge, time_s, bits_v[:, column]) > vdd / 2 for column in range(bits_v.shape[1])]
        words.append(sum(int(bit) << (WORD_BITS - 1 - index) for index, bit in enumerate(levels[:WORD_BITS])))
        errors.append(levels[WORD_BITS:])
    if len(words) < 2:
        raise ValueError("fewer than two clk250 edges in the record")
    return edges, words, errors


# COMPARE WINDOW

def compare_window(received, sent, lead, compared, search_skip=64, search_count=128):
    """Errors over sent symbols lead .. lead + compared - 1, at the lag found on the received stream.

    PRBS7 repeats every 127 symbols, so several lags fit; the most negative one (the least latency) is taken."""
    search_count = min(search_count, len(received) - search_skip)
    if search_count < 32:
        raise ValueError(f"only {len(received)} symbols received, too few to find the lag")
    found = compare_symbols(received, sent, search_skip, search_count, lags=range(-len(received), len(sent)))
    skip = lead - found.lag
    if skip < 0 or skip + compared > len(received):
        raise ValueError(f"the received stream (lag {found.lag}) does not cover sent symbols {lead} .. {lead + compared - 1}")
    return compare_symbols(received, sent, skip, compared, lags=[found.lag])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--analog", required=True, help="time, slicer input, supply current, supply voltage")
    parser.add_argument("--digital", required=True, help="time, clk250, word15..word0, err3..err0")
    parser.add_argument("--symbols", required=True, help="sent symbols, one 0..3 a line")
    parser.add_argument("--start-ps", type=float, required=True, help="start of the first symbol at the driver")
    parser.add_argument("--lead", type=int, required=True)
    parser.add_argument("--compared", type=int, required=True)
    parser.add_argument("--model-eye-mv", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        sent = read_symbols(args.symbols)
        analog = increasing(read_table(args.analog, 4))
        digital = increasing(read_table(args.digital, 2 + WORD_BITS + ERROR_BITS))
        vdd = float(np.median(analog[:, 3]))
        _, words, _ = sample_words(digital, vdd)
        result = compare_window(words_to_symbols(words), sent, args.lead, args.compared)
    except (OSError, ValueError) as error:
        print(f"lane_measure: {error}", file=sys.stderr)
        return 1
    print(f"symbol_errors = {result.errors}")
    print(f"symbols = {result.symbols}")
    print(f"symbol_lag = {result.lag}")

    # A figure that can't be measured is left out, so that its row fails for want of it.
    window_start = (args.start_ps + args.lead * UI_PS) * 1e-12
    window_stop = (args.start_ps + (args.lead + args.compared) * UI_PS) * 1e-12
    try:
        energy = energy_per_bit_pj(analog[:, 0], -analog[:, 2], analog[:, 3], window_start, window_stop)
        print(f"energy_pj_per_bit = {energy:.4f}")
    except ValueError as error:
        print(f"lane_measure: energy: {error}", file=sys.stderr)
    try:
        eye = waveform_eye(analog[:, 0], analog[:, 1] * 1e3, sent, args.start_ps, UI_PS, skip=args.lead)
    except ValueError as error:
        print(f"lane_measure: eye: {error}", file=sys.stderr)
        return 0
    print(f"eye_height_mv = {eye.height_mv:.2f}")
    print(f"eye_width_ui = {eye.width_ui:.3f}")
    print(f"eye_center_ps = {eye.center_ps:.1f}")
    if eye.height_mv > 0:
        agreement = abs(args.model_eye_mv - eye.height_mv) / eye.height_mv * 100
        print(f"model_eye_error_pct = {agreement:.2f}")
    else:
        print("lane_measure: the transistor eye is closed, so the model's agreement is not computed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
