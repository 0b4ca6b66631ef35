#!/usr/bin/env python3
import argparse
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

# Keep BLAS to one thread, because the lane runs its corners side by side.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import itertools  # noqa: E402

import numpy as np  # noqa: E402

from budget import PLACEMENT_PS, budget_figures, make_budget
from compression import alpha_from_thd_db, fit_cubic, read_transfer, small_signal_gain, thd_db
from eye import (DRIVER_LEVELS_MV, centred_eye, cubic_range, cursor_matrix, eye_heights, midway_thresholds,
                 model_eye, peak_distortion_eye, swept_eye, symbol_voltages, tracked_levels)
from prbs import prbs7_symbols
from pulse import read_pulse, read_table
from ser import Samples, estimate, harmful_offsets

PERIOD = 127            # PRBS7 symbols
DAC_CODES = 128
SLICERS = ("e0", "e1", "e2", "o0", "o1", "o2", "err")
MID_TRIM = 32
TRIM_STEP_MV = 1.5
MOST_CURSORS = 5        # ISI cursors enumerated beside the main one, 4^6 patterns a bank
CURSOR_FLOOR = 0.002    # of the main cursor; smaller cursors are taken at their worst
PLACEMENT_ALLOWANCE_PS = PLACEMENT_PS / 2


# INPUTS

def read_dac_curves(path):
    """Threshold of every slicer at every code (slicer, code), from one shared curve or seven."""
    _, table = read_table(path, None)
    if table.shape[1] not in (2, 1 + len(SLICERS)):
        raise ValueError(f"{path}: expected 2 or {1 + len(SLICERS)} columns, found {table.shape[1]}")
    if len(table) != DAC_CODES or not np.array_equal(table[:, 0], np.arange(DAC_CODES)):
        raise ValueError(f"{path}: expected codes 0..127 in order, one a line")
    curves = np.tile(table[:, 1], (len(SLICERS), 1)) if table.shape[1] == 2 else table[:, 1:].T
    spans = curves[:, -1] - curves[:, 0]
    if np.any(spans < 20.0):
        raise ValueError(f"{path}: span {spans.min():g} is not a DAC range in mV")
    return curves


def read_dac_curve(path):
    return read_dac_curves(path)[-1]


def read_offsets(path):
    """Offset (mV) and DAC path gain of each slicer; a slicer not named has 0 and 1."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    offsets = np.zeros(len(SLICERS))
    gains = np.ones(len(SLICERS))
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] not in SLICERS or len(fields) not in (2, 3):
            raise ValueError(f"{path}:{number}: expected 'SLICER OFFSET_MV [GAIN]', found {line!r}")
        try:
            values = [float(value) for value in fields[1:]]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
        slicer = SLICERS.index(fields[0])
        offsets[slicer] = values[0]
        if len(values) == 2:
            if not 0.5 <= values[1] <= 2.0:
                raise ValueError(f"{path}:{number}: gain {values[1]:g} is not near 1")
            gains[slicer] = values[1]
    return offsets, gains


def read_codes(path):
    """DAC codes and trims of the seven slicers from the harness. Trims are optional as a set,
    since a training without calibration writes none; then every slicer is at mid trim."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2:
            values[fields[0]] = fields[1]

    def integers(prefix, top, required):
        names = [f"{prefix}_{slicer}" for slicer in SLICERS]
        if not required and not any(name in values for name in names):
            return np.full(len(SLICERS), MID_TRIM)
        numbers = []
        for name in names:
            if name not in values:
                raise ValueError(f"{path}: no {name}")
            try:
                number = int(values[name])
            except ValueError:
                raise ValueError(f"{path}: {name} = {values[name]!r} is not an integer code") from None
            if not 0 <= number <= top:
                raise ValueError(f"{path}: {name} = {number} is outside 0..{top}")
            numbers.append(number)
        return np.array(numbers)

    return integers("dac", DAC_CODES - 1, True), integers("trim", 63, False)


def slicer_thresholds(curves, codes, trims, offsets_mv, gains, trim_step_mv):
    """Threshold of each slicer as the harness sets it, (7,)."""
    rows = np.arange(len(SLICERS))
    return gains * curves[rows, codes] + offsets_mv + (trims - MID_TRIM) * trim_step_mv


def read_tracked_outer_level(path):
    """Outer level (mV) that the tracking settled on, from the harness's level3 line."""
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "level3":
            try:
                level = float(fields[1])
            except ValueError:
                raise ValueError(f"{path}: level3 = {fields[1]!r} is not a number") from None
            if not level > 0:
                raise ValueError(f"{path}: level3 = {level:g} mV is not a positive outer level")
            return level
    raise ValueError(f"{path}: no level3, so there is no tracked outer level")


def evenly_spaced_codes(curves, trims, offsets_mv, gains, trim_step_mv, outer_mv):
    """Data codes whose thresholds come nearest to 0 and +-2/3 of the outer level, trims as trained."""
    codes = []
    for slicer, target in enumerate(np.tile([-2.0 * outer_mv / 3, 0.0, 2.0 * outer_mv / 3], 2)):
        reachable = gains[slicer] * curves[slicer] + offsets_mv[slicer] + (trims[slicer] - MID_TRIM) * trim_step_mv
        codes.append(int(np.argmin(np.abs(reachable - target))))
    return np.array(codes)


def nearest_codes(curve_mv, thresholds_mv):
    return np.array([int(np.argmin(np.abs(curve_mv - value))) for value in np.ravel(thresholds_mv)])


# MODEL

@dataclass
class Lane:
    pulse: object
    alpha: float
    placement_ps: float  # intrinsic eye's half-height centre after the even symbol starts
    eye: object
    clock_ps: object     # ckp phase when ckn is its complement, else None
    phases_ps: tuple     # sampling phase of the even and odd bank after each symbol starts


def fitted_alpha(pulse, vin, vout, symbols):
    """The CTLE's own cubic, fitted over the input range that reaches the outer level."""
    linear = model_eye(pulse, symbols, 0.0)
    outer = DRIVER_LEVELS_MV[-1] * pulse.at(linear.center_ps)
    if outer <= 0:
        raise ValueError("main cursor at the eye centre is not positive, so the pulse polarity is reversed")
    limit = min(outer / small_signal_gain(vin, vout), -vin[0], vin[-1])
    return fit_cubic(vin, vout, limit).alpha


def build(args):
    pulse = read_pulse(args.pulse)
    vin, vout = read_transfer(args.ctle)
    symbols = prbs7_symbols(PERIOD)
    intrinsic = fitted_alpha(pulse, vin, vout, symbols)

    # The placement is the half-height centre of the intrinsic eye's worst eye, not its best phase,
    # because a dip left at the sampling phase moves the best phase by tens of ps. A THD case
    # is given the intrinsic placement, since the lane places its clocks once.
    # It is kept to 0.1 ps, so the figure printed is the phase used.
    placement = args.place_ps
    intrinsic_eye = None
    if placement is None:
        swept = swept_eye(pulse, symbols, intrinsic)
        placement = round(swept.half_height_center_ps, 1)
        intrinsic_eye = centred_eye(swept.phases_ps, swept.heights_mv, pulse.ui_ps)

    # Each bank's clock is normally placed at its own phase, so both sample at the placement.
    # With --clock-ps, ckn is taken as the complement of ckp and the odd bank samples off
    # the placement by the difference of the two clock-path delays.
    if args.clock_ps is None:
        clock = None
        phases = (placement, placement)
    else:
        if args.delay_even is None or args.delay_odd is None:
            raise ValueError("--clock-ps needs both clock-path delays")
        clock = args.clock_ps
        phases = (clock + args.delay_even, clock + args.delay_odd)

    if args.thd_db is None:
        alpha = intrinsic
        eye = intrinsic_eye or model_eye(pulse, symbols, alpha)
    else:
        alpha = alpha_from_thd_db(args.thd_db, sampled_outer_level_mv(pulse, phases))
        eye = model_eye(pulse, symbols, alpha)
    return Lane(pulse, alpha, float(placement), eye, clock, phases)


def bank_samples(pulse, phases_ps, alpha, count):
    """Voltage of count PRBS7 symbols in steady state, each sampled at its own bank's phase."""
    symbols = np.array(prbs7_symbols(count))
    periodic = np.array(prbs7_symbols(PERIOD))
    voltages = np.empty(count)
    for bank, phase in enumerate(phases_ps):
        values = symbol_voltages(pulse, periodic, [phase], alpha)[0]
        chosen = np.arange(count) % 2 == bank
        voltages[chosen] = values[np.arange(count)[chosen] % PERIOD]
    return symbols, voltages


def sampled_outer_level_mv(pulse, phases_ps):
    """Mean level-3 sample ahead of the cubic at the sampling phases, the amplitude that sets alpha."""
    symbols, linear = bank_samples(pulse, phases_ps, 0.0, 2 * PERIOD)
    level = float(linear[symbols == 3].mean())
    if level <= 0:
        raise ValueError("level-3 symbols sample below zero, so the pulse polarity is reversed")
    return level


def placed_eye_height_mv(lane):
    """Worst of the three eyes at each bank's sampling phase."""
    symbols, voltages = bank_samples(lane.pulse, lane.phases_ps, lane.alpha, 2 * PERIOD)
    return float(eye_heights(voltages, symbols).min())


# SAMPLE SETS FOR THE ESTIMATE

def prbs_samples(lane):
    """Two PRBS7 periods, so that every pattern reaches both banks."""
    count = 2 * PERIOD
    symbols = np.array(prbs7_symbols(count))
    periodic = np.array(prbs7_symbols(PERIOD))
    banks = np.arange(count) % 2

    def wave(offsets_ps):
        values = np.empty((count, len(offsets_ps)))
        for bank, phase in enumerate(lane.phases_ps):
            chosen = banks == bank
            at_phase = symbol_voltages(lane.pulse, periodic, phase + offsets_ps, lane.alpha)
            values[chosen] = at_phase[:, np.flatnonzero(chosen) % PERIOD].T
        return values, values

    return Samples(symbols, banks, np.full(count, 1.0 / count), wave)


def isi_cursors(lane):
    """Symbol delays of the cursors that are enumerated, main cursor first: the largest
    MOST_CURSORS at either bank's phase that reach CURSOR_FLOOR of the main cursor."""
    index, matrix = cursor_matrix(lane.pulse, np.array(lane.phases_ps))
    main = matrix[:, index == 0][:, 0]
    relative = np.abs(matrix / main[:, None]).max(axis=0)
    relative[index == 0] = np.inf
    order = np.argsort(-relative, kind="stable")[:MOST_CURSORS + 1]
    return index[order[relative[order] >= CURSOR_FLOOR]]


def residual_isi_mv(lane, chosen):
    """Largest sum of |ISI| left out of the enumeration at either bank's phase, in mV at the slicer."""
    index, matrix = cursor_matrix(lane.pulse, np.array(lane.phases_ps))
    rest = ~np.isin(index, chosen)
    return float(DRIVER_LEVELS_MV.max() * np.abs(matrix[:, rest]).sum(axis=1).max())


def pattern_samples(lane, chosen):
    """Every combination of levels on the chosen cursors, equally likely, in both banks. The
    cursors left out are added at their worst, toward the threshold in question."""
    patterns = np.array(list(itertools.product(range(4), repeat=len(chosen))))
    levels = DRIVER_LEVELS_MV[patterns]
    count = len(patterns)

    def wave(offsets_ps):
        above, below = [], []
        for phase in lane.phases_ps:
            index, matrix = cursor_matrix(lane.pulse, phase + offsets_ps)
            columns = [int(np.flatnonzero(index == k)[0]) for k in chosen]
            rest = np.ones(len(index), dtype=bool)
            rest[columns] = False
            linear = levels @ matrix[:, columns].T
            spread = DRIVER_LEVELS_MV.max() * np.abs(matrix[:, rest]).sum(axis=1)
            low, high = cubic_range(linear - spread, linear + spread, lane.alpha)
            above.append(high)
            below.append(low)
        return np.concatenate(above), np.concatenate(below)

    return Samples(np.tile(patterns[:, 0], 2), np.repeat([0, 1], count), np.full(2 * count, 0.5 / count), wave)


def sample_sets(lane):
    chosen = isi_cursors(lane)
    return {"prbs": prbs_samples(lane), "patterns": pattern_samples(lane, chosen)}, chosen


def lane_estimate(sets, bank_thresholds, noise_mv, jitter_ps, offset_mv=0.0):
    """Estimate over each sample set, with an optional harmful offset on every data slicer."""
    thresholds = np.array(bank_thresholds, dtype=float)
    if offset_mv:
        thresholds += harmful_offsets(list(sets.values()), thresholds, offset_mv, noise_mv, jitter_ps)
    return {name: estimate(samples, thresholds, noise_mv, jitter_ps) for name, samples in sets.items()}


def estimated_outer_level_mv(lane):
    """Mean level-3 sample of the estimate's own PRBS7 set at the sampling phases, with the cubic
    left out. The printed THD is taken at this level, whatever amplitude alpha was set on."""
    linear = prbs_samples(replace(lane, alpha=0.0))
    above, _ = linear.at(np.zeros(1))
    return float(above[linear.symbols == 3, 0].mean())


@dataclass
class Side:
    shift_ps: float
    chosen: np.ndarray      # ISI cursors enumerated
    residual_mv: float      # worst sum of the cursors left out
    results: dict           # estimate of each sample set

    @property
    def rate_log10(self):
        return worst(self.results)


def placed_estimate(lane, bank_thresholds, noise_mv, jitter_ps, offset_mv=0.0):
    """Estimate with both clocks early and late by the placement allowance, early side first.
    The worse side is the estimate."""
    sides = []
    for shift in (-PLACEMENT_ALLOWANCE_PS, PLACEMENT_ALLOWANCE_PS):
        moved = replace(lane, phases_ps=tuple(phase + shift for phase in lane.phases_ps))
        sets, chosen = sample_sets(moved)
        results = lane_estimate(sets, bank_thresholds, noise_mv, jitter_ps, offset_mv)
        sides.append(Side(shift, chosen, residual_isi_mv(moved, chosen), results))
    return sides


def placed_figures(sides):
    early, late = sides
    worse = max(sides, key=lambda side: side.rate_log10)
    return {
        "isi_cursors": len(worse.chosen),
        "isi_residual_mv": worse.residual_mv,
        "jitter_sigmas": max(result.sigmas for side in sides for result in side.results.values()),
        "ser_early_log10": early.rate_log10,
        "ser_late_log10": late.rate_log10,
        "ser_prbs_log10": max(side.results["prbs"].rate_log10 for side in sides),
        "ser_patterns_log10": max(side.results["patterns"].rate_log10 for side in sides),
        "ser_log10": worse.rate_log10,
    }


def per_bank(lane):
    symbols, voltages = bank_samples(lane.pulse, lane.phases_ps, lane.alpha, 2 * PERIOD)
    banks = np.arange(len(symbols)) % 2
    return [(symbols[banks == bank], voltages[banks == bank]) for bank in range(2)]


def midway(lane):
    """Each bank's thresholds midway between its median levels, as the tracking sets them."""
    return np.array([midway_thresholds(tracked_levels(voltages, symbols)) for symbols, voltages in per_bank(lane)])


def eye_middles(lane):
    """Middle of each eye's opening at each bank's sampling phase (bank, eye)."""
    result = []
    for symbols, voltages in per_bank(lane):
        result.append([(voltages[symbols == eye + 1].min() + voltages[symbols == eye].max()) / 2
                       for eye in range(3)])
    return np.array(result)


def edge_margins(lane, bank_thresholds):
    """Distance from each threshold to the nearer edge of its eye (bank, eye)."""
    result = []
    for (symbols, voltages), thresholds in zip(per_bank(lane), bank_thresholds):
        result.append([min(voltages[symbols == eye + 1].min() - thresholds[eye],
                           thresholds[eye] - voltages[symbols == eye].max()) for eye in range(3)])
    return np.array(result)


# SAVED INPUTS

STATE_FILE = "model_inputs.txt"
STATE_NAMES = ("pulse", "ctle", "dac", "delay_even", "delay_odd", "clock_ps", "thd_db", "place_ps")


def save_state(args, out, placement_ps):
    """Inputs of the eye run, with the placement it used, so the estimate samples at the same phase."""
    lines = []
    for name in STATE_NAMES:
        value = placement_ps if name == "place_ps" else getattr(args, name)
        if name in ("pulse", "ctle", "dac"):
            value = Path(value).resolve()
        lines.append(f"{name} {'none' if value is None else value}\n")
    (out / STATE_FILE).write_text("".join(lines))


def load_state(args):
    """Fill inputs that the estimate was not given from the eye run's saved inputs."""
    saved = {}
    if args.out is not None:
        path = Path(args.out) / STATE_FILE
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no saved model inputs, so run the eye first")
        for line in path.read_text().splitlines():
            name, _, value = line.partition(" ")
            saved[name] = value.strip()
    for name in STATE_NAMES:
        if getattr(args, name) is not None:
            continue
        value = saved.get(name, "none")
        if value == "none":
            if name in ("clock_ps", "thd_db", "delay_even", "delay_odd", "place_ps"):
                continue
            raise ValueError(f"no {name} given or saved")
        setattr(args, name, value if name in ("pulse", "ctle", "dac") else float(value))


# COMMANDS

def worst(results):
    return max(result.rate_log10 for result in results.values())


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_eye(args):
    lane = build(args)
    curve = read_dac_curve(args.dac)
    if args.symbols < 1:
        raise ValueError("--symbols must be at least 1")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    _, voltages = bank_samples(lane.pulse, lane.phases_ps, lane.alpha, args.symbols)
    (out / "stream.txt").write_text("".join(f"{value:.3f}\n" for value in voltages))
    save_state(args, out, lane.placement_ps)

    pd_eye = peak_distortion_eye(lane.pulse, lane.alpha)
    thresholds = midway(lane)
    rounded = curve[nearest_codes(curve, thresholds)].reshape(2, 3)
    ideal = placed_estimate(lane, rounded, args.noise_mv, args.jitter_ps)
    even_symbols, even_voltages = per_bank(lane)[0]
    budget = make_budget(lane.pulse, lane.alpha, lane.placement_ps, tracked_levels(even_voltages, even_symbols),
                         args.noise_mv, args.jitter_ps)
    level = estimated_outer_level_mv(lane)
    figures = {
        "model_eye_height_mv": lane.eye.height_mv,
        "model_eye_height_placed_mv": placed_eye_height_mv(lane),
        "model_eye_width_ui": lane.eye.width_ui,
        "model_worst_eye": lane.eye.worst_eye,
        "eye_center_ps": lane.placement_ps,
        "best_phase_ps": lane.eye.center_ps,
        "sample_phase_even_ps": lane.phases_ps[0],
        "sample_phase_odd_ps": lane.phases_ps[1],
        "pd_eye_height_mv": pd_eye.height_mv,
        "main_cursor_mv": lane.pulse.amplitude_mv * lane.pulse.at(lane.placement_ps),
        "outer_level_mv": DRIVER_LEVELS_MV[-1] * lane.pulse.at(lane.placement_ps),
        "sampled_outer_level_mv": level,
        "alpha": lane.alpha,
        "thd_db": thd_db(lane.alpha, level),
        "ideal_ser_log10": max(side.rate_log10 for side in ideal),
        "margin_mv": edge_margins(lane, thresholds).min(),
        **budget_figures(budget),
    }
    middles = eye_middles(lane)
    codes = nearest_codes(curve, middles).reshape(2, 3)
    for bank, prefix in enumerate("eo"):
        for eye in range(3):
            figures[f"eye_mid_{prefix}{eye}_mv"] = middles[bank, eye]
            figures[f"eye_mid_{prefix}{eye}_code"] = codes[bank, eye]
    if args.delay_even is not None and args.delay_odd is not None:
        figures["phase_even_ps"] = lane.placement_ps - args.delay_even
        figures["phase_odd_ps"] = lane.placement_ps - args.delay_odd
    if lane.clock_ps is not None:
        figures["clock_phase_ps"] = lane.clock_ps
    print_figures(figures)


def run_estimate(args):
    load_state(args)
    lane = build(args)
    curves = read_dac_curves(args.dac)
    codes, trims = read_codes(args.codes)
    offsets, gains = np.zeros(len(SLICERS)), np.ones(len(SLICERS))
    if args.offsets is not None:
        offsets, gains = read_offsets(args.offsets)
    if args.even_thresholds:
        outer = read_tracked_outer_level(args.codes)
        codes[:6] = evenly_spaced_codes(curves, trims, offsets, gains, args.trim_step_mv, outer)
    thresholds = slicer_thresholds(curves, codes, trims, offsets, gains, args.trim_step_mv)[:6].reshape(2, 3)

    sides = placed_estimate(lane, thresholds, args.noise_mv, args.jitter_ps, args.offset_mv)
    level = estimated_outer_level_mv(lane)
    print_figures({
        "noise_mv": args.noise_mv,
        "jitter_ps": args.jitter_ps,
        "offset_mv": args.offset_mv,
        "placement_ps": lane.placement_ps,
        "placement_allowance_ps": PLACEMENT_ALLOWANCE_PS,
        "alpha": lane.alpha,
        "sampled_outer_level_mv": level,
        "thd_db": thd_db(lane.alpha, level),
        **placed_figures(sides),
    })


def parser_for(command):
    # The estimate takes what it is not given from the eye run saved in --out.
    needed = command != "estimate"
    parser = argparse.ArgumentParser(prog=f"lane_model.py {command}")
    parser.add_argument("--pulse", required=needed, help="pulse response, time_s v_mV with header")
    parser.add_argument("--ctle", required=needed, help="static transfer, vin_mV vout_mV")
    parser.add_argument("--dac", required=needed,
                        help="128 lines 'code threshold_mV', or 'code e0 e1 e2 o0 o1 o2 err' with a curve per slicer")
    parser.add_argument("--delay-even", type=float, help="ckp pin to even sampling instant, ps")
    parser.add_argument("--delay-odd", type=float, help="ckn pin to odd sampling instant, ps")
    parser.add_argument("--thd-db", type=float, help="set alpha for this THD instead of the CTLE fit")
    parser.add_argument("--clock-ps", type=float,
                        help="ckp phase after the even symbol starts, with ckn its complement")
    parser.add_argument("--place-ps", type=float,
                        help="sampling phase after the even symbol starts, instead of the intrinsic eye's centre")
    parser.add_argument("--noise-mv", type=float, default=3.0)
    parser.add_argument("--jitter-ps", type=float, default=10.0)
    parser.add_argument("--out", required=needed, help="folder for stream.txt and the saved inputs")
    if command == "estimate":
        parser.add_argument("--codes", required=True, help="codes file from the harness")
        parser.add_argument("--offset-mv", type=float, default=0.0,
                            help="slicer offset applied in the harmful direction of each data slicer")
        parser.add_argument("--offsets", help="lines 'SLICER OFFSET_MV [GAIN]' as given to the harness")
        parser.add_argument("--trim-step-mv", type=float, default=TRIM_STEP_MV)
        parser.add_argument("--even-thresholds", action="store_true",
                            help="data thresholds at 0 and +-2/3 of the tracked outer level instead of the codes")
    else:
        parser.add_argument("--symbols", type=int, required=True, help="symbols in the stream")
    return parser


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    command = argv.pop(0) if argv and argv[0] in ("eye", "estimate") else "eye"
    args = parser_for(command).parse_args(argv)
    try:
        (run_estimate if command == "estimate" else run_eye)(args)
    except (OSError, ValueError) as error:
        print(f"lane_model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
