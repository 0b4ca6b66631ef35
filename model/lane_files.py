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


def pulse(path, amplitude_mv, start_ps, background=None, tail_limit=None):
    """The slicer-input response to one symbol, with the header that model/pulse.py reads.

    The run with the background alone is subtracted, which takes out what the two runs share, such as the
    common mode's settling. With tail_limit, a record whose last two UIs still hold more
    than that fraction of the peak is refused, because the model would lose the rest of the tail."""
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
    if tail_limit is not None:
        fraction = tail_fraction(rows[:, 0] * 1e12, volts, start_ps)
        if fraction > tail_limit:
            raise ValueError(f"{path}: the last two UIs of the record still hold {100 * fraction:.2f} % of the peak")
    lines = [f"# amplitude_mv {amplitude_mv:.4f}", f"# ui_ps {UI_PS:g}", f"# t0_ps {start_ps:.3f}"]
    lines += [f"{time:.6e} {value * 1e3:.4f}" for time, value in zip(rows[:, 0], volts)]
    return "\n".join(lines) + "\n"


def tail_fraction(time_ps, volts, start_ps):
    """Mean excursion from the pre-pulse level over the last two UIs, as a fraction of the peak."""
    before = volts[time_ps < start_ps]
    if len(before) < 3:
        raise ValueError("fewer than 3 samples before the pulse, so no baseline")
    response = volts - np.median(before)
    peak = np.max(np.abs(response))
    if peak <= 0:
        raise ValueError("the pulse response is flat")
    last = time_ps > time_ps[-1] - 2 * UI_PS
    if np.count_nonzero(last) < 2:
        raise ValueError("too few samples in the last two UIs")
    return float(abs(np.trapezoid(response[last], time_ps[last]) / (time_ps[-1] - time_ps[last][0])) / peak)


def post_cursor_span(path, fraction):
    """Whole UIs from the main cursor to the last cursor above fraction of it, in a pulse.txt file, and
    the time of the main cursor after the pulse starts at the driver.

    Cursors are taken at the phase of the main cursor, so the span is the history a symbol needs."""
    header = {}
    samples = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if line.startswith("#") and len(fields) == 3:
                header[fields[1]] = float(fields[2])
            elif len(fields) == 2:
                samples.append([float(field) for field in fields])
    if "t0_ps" not in header or len(samples) < 2:
        raise ValueError(f"{path}: not a pulse file")
    table = np.array(samples)
    tau_ps = table[:, 0] * 1e12 - header["t0_ps"]
    response = table[:, 1]
    peak = int(np.argmax(np.abs(response)))
    main = response[peak]
    cursors = np.interp(tau_ps[peak] + UI_PS * np.arange(1, 200), tau_ps, response, right=np.nan)
    cursors = cursors[np.isfinite(cursors)]
    large = np.flatnonzero(np.abs(cursors) > fraction * abs(main))
    return (int(large[-1]) + 1 if len(large) else 0), float(tau_ps[peak])


def bracket(tests, tolerance):
    """Midway between the highest value whose outcome is False and the lowest whose outcome is True, from
    (value, outcome) pairs. Returns (middle, bracket width), the width negative where the two overlap by up
    to tolerance."""
    below = [value for value, outcome in tests if not outcome]
    above = [value for value, outcome in tests if outcome]
    if not below or not above:
        raise ValueError("the tests do not bracket the point")
    low, high = max(below), min(above)
    if low > high + tolerance:
        raise ValueError(f"a test at {low:.2f} lies above one at {high:.2f} with the other outcome")
    return (low + high) / 2, high - low


def sampling_delay(tests, tolerance_ps=5.0):
    """Effective sampling instant from (crossing_ps, seen) pairs: midway between the latest step crossing
    whose new level the slicer took and the earliest one that it missed. Returns (delay, bracket width)."""
    return bracket([(crossing, not seen) for crossing, seen in tests], tolerance_ps)


def read_delay_tests(path):
    """phase test crossing_ps seen lines, as a dict of (crossing_ps, seen) lists per phase."""
    tests = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                phase, crossing, seen = fields[0], float(fields[2]), int(fields[3])
            except (IndexError, ValueError):
                raise ValueError(f"{path}:{number}: not a delay test: {line.strip()!r}") from None
            if seen not in (0, 1) or not np.isfinite(crossing):
                raise ValueError(f"{path}:{number}: not a delay test: {line.strip()!r}")
            tests.setdefault(phase, []).append((crossing, bool(seen)))
    if set(tests) != {"even", "odd"}:
        raise ValueError(f"{path}: needs tests of both phases, found {sorted(tests)}")
    return tests


SLICERS = ("e0", "e1", "e2", "o0", "o1", "o2", "err")
MID_TRIM = 32
MID_CODE = 64


def trip_point(tests, tolerance_mv=np.inf):
    """Trip point from (level_mv, high) pairs: midway between the highest level decided low and the
    lowest decided high. Returns (trip, bracket width), the width negative where the two overlap by up to
    tolerance_mv."""
    return bracket(tests, tolerance_mv)


def read_trim_tests(path):
    """code slicer level_mv high lines, as a dict of (level_mv, high) lists per (slicer, code)."""
    tests = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                code, slicer, level, decided = int(fields[0]), fields[1], float(fields[2]), int(fields[3])
            except (IndexError, ValueError):
                raise ValueError(f"{path}:{number}: not a trim test: {line.strip()!r}") from None
            if len(fields) != 4 or slicer not in SLICERS or not 0 <= code <= 63 or decided not in (0, 1) \
                    or not np.isfinite(level):
                raise ValueError(f"{path}:{number}: not a trim test: {line.strip()!r}")
            tests.setdefault((slicer, code), []).append((level, bool(decided)))
    missing = [slicer for slicer in SLICERS if (slicer, MID_TRIM) not in tests]
    if missing:
        raise ValueError(f"{path}: no tests of {', '.join(missing)} at trim {MID_TRIM}")
    return tests


def slicer_trim(tests, curve_mv):
    """Lines for the training harness: the trim step and each slicer's trip point at trim 32 less the DAC
    curve at mid code.

    The step is the mean, over the slicers tested at both trim 0 and trim 63, of the trip point's change
    from one to the other a code. A higher trim code raises the trip point, as the harness assumes, and a
    step that does not fails. The lane's slicer input still carries some of the step to each test's level
    when the slicer samples, so decisions may overlap, a level decided low above one decided high. Half a
    trim step is the finest offset that the calibration can use, so an overlap beyond that fails."""
    trips = {}
    overlap = (0.0, "")
    for (slicer, code), pairs in sorted(tests.items()):
        trips[(slicer, code)], bracket = trip_point(pairs)
        overlap = max(overlap, (-bracket, f"{slicer} at trim {code}"))
    steps = {}
    for slicer in SLICERS:
        if (slicer, 0) in trips and (slicer, 63) in trips:
            steps[slicer] = (trips[(slicer, 63)] - trips[(slicer, 0)]) / 63
            if not steps[slicer] > 0:
                raise ValueError(f"trim code 63 leaves slicer {slicer}'s trip point {steps[slicer] * 63:.2f} mV "
                                 "from code 0, not above it")
    if not steps:
        raise ValueError("no slicer was tested at both trim 0 and trim 63, so there is no trim step")
    step = float(np.mean(list(steps.values())))
    if overlap[0] > step / 2:
        raise ValueError(f"the decisions of slicer {overlap[1]} overlap by {overlap[0]:.2f} mV, over half the "
                         f"trim step of {step:.2f} mV")
    lines = [f"trim_step_mv {step:.4f}"]
    lines += [f"offset_{slicer} {trips[(slicer, MID_TRIM)] - curve_mv[MID_CODE]:.3f}" for slicer in SLICERS]
    lines += [f"step_{slicer} {value:.4f}" for slicer, value in steps.items()]
    lines.append(f"trip_overlap_mv {max(overlap[0], 0.0):.3f}")
    return "\n".join(lines) + "\n"


def prbs7_seed(position):
    """Register state from which prbs.py's PRBS7 starts at symbol position."""
    from prbs import SEED, prbs7
    bits = 2 * position % 127
    if bits == 0:
        return SEED
    if bits < 7:
        bits += 127
    state = 0
    for bit in prbs7(bits)[-7:]:
        state = (state << 1) | bit
    return state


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
    response.add_argument("--tail-limit", type=float, help="largest mean over the last two UIs, fraction of the peak")
    span = commands.add_parser("span")
    span.add_argument("pulse")
    span.add_argument("--fraction", type=float, required=True)
    delay = commands.add_parser("delay")
    delay.add_argument("tests")
    trim = commands.add_parser("trim")
    trim.add_argument("tests")
    trim.add_argument("--dac", required=True, help="DAC curve referred to the slicer input, code and mV a line")
    seed = commands.add_parser("seed")
    seed.add_argument("position", type=int)
    args = parser.parse_args(argv)
    try:
        if args.command == "ctle-dc":
            sys.stdout.write(ctle_dc(args.table))
        elif args.command == "pulse":
            sys.stdout.write(pulse(args.table, args.amplitude_mv, args.start_ps, args.background, args.tail_limit))
        elif args.command == "span":
            span, peak_ps = post_cursor_span(args.pulse, args.fraction)
            print(f"post_cursor_ui = {span}")
            print(f"main_cursor_ps = {peak_ps:.1f}")
        elif args.command == "delay":
            for phase, tests in sorted(read_delay_tests(args.tests).items()):
                delay, bracket = sampling_delay(tests)
                print(f"delay_{phase}_ps = {delay:.1f}")
                print(f"delay_{phase}_bracket_ps = {bracket:.1f}")
        elif args.command == "trim":
            from mismatch import read_curve
            sys.stdout.write(slicer_trim(read_trim_tests(args.tests), read_curve(args.dac)))
        else:
            if args.position < 0:
                raise ValueError("the PRBS7 position must not be negative")
            print(f"0x{prbs7_seed(args.position):02X}")
    except (OSError, ValueError) as error:
        print(f"lane_files: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
