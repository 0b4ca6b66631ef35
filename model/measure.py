#!/usr/bin/env python3
import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# Keep BLAS to one thread, because the lane runs its corners side by side.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from eye import waveform_eye
from prbs import gray_decode, read_symbols

BIT_RATE = 4e9
SYMBOLS_PER_WORD = 8


# WORDS TO SYMBOLS

def parse_word(text):
    """A 16-bit lane word written as 16 binary digits, 0x hex or decimal."""
    text = text.strip().lower()
    try:
        if len(text) == 16 and set(text) <= {"0", "1"}:
            value = int(text, 2)
        else:
            value = int(text, 0)
    except ValueError:
        raise ValueError(f"not a lane word: {text!r}") from None
    if not 0 <= value < 1 << 16:
        raise ValueError(f"lane word {text!r} does not fit 16 bits")
    return value


def word_symbols(word):
    """Levels of the 8 symbols in a word, oldest (word[15:14]) first."""
    levels = []
    for pair in range(SYMBOLS_PER_WORD):
        shift = 14 - 2 * pair
        levels.append(gray_decode((word >> (shift + 1)) & 1, (word >> shift) & 1))
    return levels


def words_to_symbols(words):
    return [level for word in words for level in word_symbols(word)]


def read_words(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    words = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            words.append(parse_word(line.split()[-1]))
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    if not words:
        raise ValueError(f"{path}: no words")
    return words


# SYMBOL COMPARE

@dataclass
class Comparison:
    errors: int
    symbols: int
    lag: int        # received symbol j is sent symbol j + lag


def compare_symbols(received, sent, skip, count, lags=range(-64, 65)):
    """Errors over received[skip:skip + count] at the lag with the fewest errors."""
    received = np.asarray(received)
    sent = np.asarray(sent)
    if count < 1 or skip < 0:
        raise ValueError("compare window must hold at least one symbol")
    if skip + count > len(received):
        raise ValueError(f"compare window ends at symbol {skip + count}, past the {len(received)} received")

    window = np.arange(skip, skip + count)
    best = None
    for lag in lags:
        if window[0] + lag < 0 or window[-1] + lag >= len(sent):
            continue
        errors = int(np.count_nonzero(received[window] != sent[window + lag]))
        if best is None or errors < best.errors:
            best = Comparison(errors, count, int(lag))
    if best is None:
        raise ValueError("no lag keeps the compare window inside the sent symbols")
    return best


# ENERGY

def energy_per_bit_pj(time_s, current_a, voltage_v, start_s, stop_s, bit_rate=BIT_RATE):
    """Energy drawn from a supply over [start, stop] per bit, current positive out of the supply."""
    time_s = np.asarray(time_s, dtype=float)
    power = np.asarray(current_a, dtype=float) * np.asarray(voltage_v, dtype=float)
    if np.any(np.diff(time_s) <= 0):
        raise ValueError("time does not increase")
    if not time_s[0] <= start_s < stop_s <= time_s[-1]:
        raise ValueError(f"window {start_s:g} .. {stop_s:g} s is not inside the record")

    inside = (time_s > start_s) & (time_s < stop_s)
    times = np.concatenate(([start_s], time_s[inside], [stop_s]))
    powers = np.interp(times, time_s, power)
    energy = np.trapezoid(powers, times)
    if energy <= 0:
        raise ValueError(f"supply delivers {energy:g} J over the window, so the current sign is reversed")
    return energy / ((stop_s - start_s) * bit_rate) * 1e12


def read_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[1] != columns or len(table) < 2:
        raise ValueError(f"{path}: expected {columns} columns, found shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return table


def read_supply(path):
    """ngspice wrdata of i(vsupply) and v(supply): time, current, time, voltage.

    ngspice counts a source's current into its positive node, so it is negated here."""
    table = read_columns(path, 4)
    if not np.allclose(table[:, 0], table[:, 2]):
        raise ValueError(f"{path}: the two time columns differ")
    return table[:, 0], -table[:, 1], table[:, 3]


# COMMAND LINE

def run_compare(args):
    received = words_to_symbols(read_words(args.words))
    sent = read_symbols(args.sent)
    result = compare_symbols(received, sent, args.skip, args.count)
    print(f"symbol_errors = {result.errors}")
    print(f"symbols = {result.symbols}")
    print(f"symbol_lag = {result.lag}")


def run_energy(args):
    total = 0.0
    for path in args.supply:
        time_s, current, voltage = read_supply(path)
        total += energy_per_bit_pj(time_s, current, voltage, args.start, args.stop)
    print(f"energy_pj_per_bit = {total:.4f}")


def run_eye(args):
    table = read_columns(args.wave, 2)
    sent = read_symbols(args.sent)
    eye = waveform_eye(table[:, 0], table[:, 1], sent, args.first_ps, args.ui_ps, args.skip)
    print(f"eye_height_mv = {eye.height_mv:.2f}")
    print(f"eye_width_ui = {eye.width_ui:.3f}")
    print(f"eye_center_ps = {eye.center_ps:.1f}")
    print(f"worst_eye = {eye.worst_eye}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measurements on transistor lane results.")
    commands = parser.add_subparsers(dest="command", required=True)

    compare = commands.add_parser("compare", help="decoded lane words against sent symbols")
    compare.add_argument("--words", required=True, help="one 16-bit word a line, oldest first")
    compare.add_argument("--sent", required=True, help="sent symbols, one 0..3 a line")
    compare.add_argument("--skip", type=int, required=True, help="received symbols left out at the start")
    compare.add_argument("--count", type=int, required=True, help="symbols compared")
    compare.set_defaults(run=run_compare)

    energy = commands.add_parser("energy", help="energy per bit from supply waveforms")
    energy.add_argument("--supply", required=True, nargs="+", help="wrdata files of i(source) and v(node)")
    energy.add_argument("--start", type=float, required=True, help="window start, s")
    energy.add_argument("--stop", type=float, required=True, help="window stop, s")
    energy.set_defaults(run=run_energy)

    eye = commands.add_parser("eye", help="eye of a slicer-input waveform")
    eye.add_argument("--wave", required=True, help="time_s v_mV rows, differential slicer input")
    eye.add_argument("--sent", required=True, help="sent symbols, one 0..3 a line")
    eye.add_argument("--first-ps", type=float, required=True, help="start of the first symbol at the driver")
    eye.add_argument("--ui-ps", type=float, default=500.0)
    eye.add_argument("--skip", type=int, default=0, help="symbols left out at the start")
    eye.set_defaults(run=run_eye)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (OSError, ValueError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
