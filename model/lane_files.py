#!/usr/bin/env python3
import argparse
import sys

import numpy as np

UI_PS = 500.0


def read_table(path, columns):
    """A wrdata table written with wr_singlescale and wr_vecnames: a header, then numbers."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: not a readable table ({error})") from None
    if len(header) != columns or rows.shape[1] != columns:
        raise ValueError(f"{path}: expected {columns} columns, found header {header} and {rows.shape[1]} columns")
    if rows.shape[0] < 2 or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: too few rows or values that are not numbers")
    return rows


def increasing(rows):
    """Rows whose time is later than every row before them.

    ngspice writes a time point twice at some breakpoints, with the second row the one it kept."""
    keep = np.ones(len(rows), dtype=bool)
    keep[:-1] = rows[1:, 0] != rows[:-1, 0]
    rows = rows[keep]
    latest = np.maximum.accumulate(rows[:, 0])
    return rows[np.concatenate(([True], rows[1:, 0] > latest[:-1]))]


def ctle_dc(path):
    """vin_mV vout_mV lines: pad differential against slicer-input differential."""
    rows = read_table(path, 3)
    lines = [f"{pad * 1e3:.4f} {slicer * 1e3:.4f}" for pad, slicer in rows[:, 1:]]
    return "\n".join(lines) + "\n"


def pulse(path, amplitude_mv, start_ps, background=None):
    """The slicer-input response to one symbol, with the header that model/pulse.py reads.

    The run with the background alone is subtracted, so the slicers' clock kickback, which is the same in
    both runs, does not enter the pulse response."""
    if not amplitude_mv > 0:
        raise ValueError(f"pulse amplitude must be positive, not {amplitude_mv}")
    rows = read_table(path, 2)
    if rows[-1, 0] * 1e12 < start_ps + 4 * UI_PS:
        raise ValueError(f"{path}: the run ends before the pulse has passed")
    rows = increasing(rows)
    volts = rows[:, 1]
    if background is not None:
        quiet = increasing(read_table(background, 2))
        if quiet[0, 0] > rows[0, 0] or quiet[-1, 0] < rows[-1, 0]:
            raise ValueError(f"{background}: the background run does not span the pulse run")
        volts = volts - np.interp(rows[:, 0], quiet[:, 0], quiet[:, 1])
    lines = [f"# amplitude_mv {amplitude_mv:.4f}", f"# ui_ps {UI_PS:g}", f"# t0_ps {start_ps:.3f}"]
    lines += [f"{time:.6e} {value * 1e3:.4f}" for time, value in zip(rows[:, 0], volts)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    dc = commands.add_parser("ctle-dc")
    dc.add_argument("table")
    response = commands.add_parser("pulse")
    response.add_argument("table")
    response.add_argument("--amplitude-mv", type=float, required=True)
    response.add_argument("--start-ps", type=float, required=True)
    response.add_argument("--background", help="the same run with the background symbols alone")
    args = parser.parse_args(argv)
    try:
        if args.command == "ctle-dc":
            sys.stdout.write(ctle_dc(args.table))
        else:
            sys.stdout.write(pulse(args.table, args.amplitude_mv, args.start_ps, args.background))
    except ValueError as error:
        print(f"lane_files: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
