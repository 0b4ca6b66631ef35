#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))

from compression import alpha_from_thd_db, compress  # noqa: E402
from eye import DRIVER_LEVELS_MV, midway_thresholds, tracked_levels  # noqa: E402
from prbs import prbs7_symbols  # noqa: E402

PRBS_PERIOD = 127
BANKS = "eo"


# SYMBOLS

def pattern_symbols(pattern, count, seed=1, level=3):
    if count < 2 or count % 2:
        raise ValueError(f"symbol count must be even and at least 2, not {count}")
    if pattern == "prbs7":
        return np.array(prbs7_symbols(count))
    if pattern == "random":
        return np.random.default_rng(seed).integers(0, 4, count)
    if pattern == "level":
        if not 0 <= level <= 3:
            raise ValueError(f"level must be 0..3, not {level}")
        return np.full(count, level)
    raise ValueError(f"unknown pattern {pattern!r}")


def parse_cursors(text):
    try:
        cursors = np.array([float(value) for value in text.split(",")])
    except ValueError:
        raise ValueError(f"cursors {text!r} are not a comma-separated list of numbers") from None
    if cursors[0] <= 0:
        raise ValueError("the main cursor (first) must be positive")
    return cursors


def channel_voltages(symbols, cursors, outer_mv, alpha=0.0):
    """Symbols through post-cursor taps, cyclically, so that the stream repeats with no seam."""
    levels = DRIVER_LEVELS_MV[np.asarray(symbols)] * outer_mv / (DRIVER_LEVELS_MV[-1] * cursors[0])
    linear = sum(tap * np.roll(levels, delay) for delay, tap in enumerate(cursors))
    return compress(linear, alpha)


# EXPECTATIONS

def bank_figures(voltages, symbols):
    """Per bank: level medians, their midpoints and the edges of the three eyes."""
    figures = {}
    for bank, prefix in enumerate(BANKS):
        chosen = np.arange(len(symbols)) % 2 == bank
        samples, decided = voltages[chosen], symbols[chosen]
        present = [level for level in range(4) if np.any(decided == level)]
        if len(present) < 4:
            continue
        levels = tracked_levels(samples, decided)
        targets = midway_thresholds(levels)
        for eye in range(3):
            figures[f"target_{prefix}{eye}"] = targets[eye]
            figures[f"low_{prefix}{eye}"] = samples[decided == eye].max()
            figures[f"high_{prefix}{eye}"] = samples[decided == eye + 1].min()
        if prefix == "e":
            for level in range(4):
                figures[f"level{level}"] = levels[level]
    return figures


def closed_form(cursors, outer_mv):
    """Eye centres and levels of a linear channel, whose ISI is symmetric about each level."""
    levels = DRIVER_LEVELS_MV * outer_mv / DRIVER_LEVELS_MV[-1]
    figures = {f"level{level}": levels[level] for level in range(4)}
    for prefix in BANKS:
        for eye, value in enumerate(midway_thresholds(levels)):
            figures[f"target_{prefix}{eye}"] = value
    return figures


# FILES

def write_values(path, values, digits=3):
    path.write_text("".join(f"{value:.{digits}f}\n" for value in values))


def read_values(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            values.append(float(line))
        except ValueError:
            raise ValueError(f"{path}: line {number} is not a number: {line!r}") from None
    if not values:
        raise ValueError(f"{path}: empty")
    return np.array(values)


def write_figures(path, figures):
    path.write_text("".join(f"{name} {value:.3f}\n" for name, value in figures.items()))


# COMMANDS

def run_channel(args):
    cursors = parse_cursors(args.cursors)
    if args.outer_mv <= 0:
        raise ValueError("--outer-mv must be positive")
    alpha = 0.0 if args.thd_db is None else alpha_from_thd_db(args.thd_db, args.outer_mv)
    symbols = pattern_symbols(args.pattern, args.symbols, args.seed, args.level)
    voltages = channel_voltages(symbols, cursors, args.outer_mv, alpha)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    write_values(out / "stream.txt", voltages)
    (out / "symbols.txt").write_text("".join(f"{level}\n" for level in symbols))
    figures = bank_figures(voltages, symbols)
    if alpha == 0.0 and figures:
        figures.update(closed_form(cursors, args.outer_mv))
    write_figures(out / "expect.txt", figures)


def run_idle(args):
    if args.symbols < 2 or args.symbols % 2:
        raise ValueError(f"symbol count must be even and at least 2, not {args.symbols}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    write_values(out / "stream.txt", np.zeros(args.symbols))
    write_figures(out / "expect.txt", {})


def run_expect(args):
    # The model's eye command writes stream.txt from PRBS7 starting at the first symbol.
    out = Path(args.out)
    voltages = read_values(out / "stream.txt")
    if len(voltages) % PRBS_PERIOD or len(voltages) % 2:
        raise ValueError(f"{out / 'stream.txt'}: {len(voltages)} symbols is not a whole number of "
                         "PRBS7 periods on both banks")
    symbols = pattern_symbols("prbs7", len(voltages))
    (out / "symbols.txt").write_text("".join(f"{level}\n" for level in symbols))
    write_figures(out / "expect.txt", bank_figures(voltages, symbols))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make_stream.py")
    commands = parser.add_subparsers(dest="command", required=True)

    channel = commands.add_parser("channel", help="symbols through a synthetic channel")
    channel.add_argument("--cursors", required=True, help="main cursor, then post-cursors, e.g. 1,0.1")
    channel.add_argument("--outer-mv", type=float, default=220.0, help="main cursor times the outer level")
    channel.add_argument("--thd-db", type=float, help="cubic compression for this THD at the outer level")
    channel.add_argument("--pattern", default="prbs7", choices=("prbs7", "random", "level"))
    channel.add_argument("--symbols", type=int, default=254)
    channel.add_argument("--seed", type=int, default=1)
    channel.add_argument("--level", type=int, default=3, help="symbol of the level pattern")
    channel.add_argument("--out", required=True)

    idle = commands.add_parser("idle", help="a line at 0 mV")
    idle.add_argument("--symbols", type=int, default=254)
    idle.add_argument("--out", required=True)

    expect = commands.add_parser("expect", help="symbols and expectations of a model stream")
    expect.add_argument("--out", required=True)

    args = parser.parse_args(argv)
    try:
        {"channel": run_channel, "idle": run_idle, "expect": run_expect}[args.command](args)
    except (OSError, ValueError) as error:
        print(f"make_stream.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
