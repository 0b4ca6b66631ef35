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

from compression import alpha_from_thd_db, fit_cubic, read_transfer, small_signal_gain, thd_db
from eye import (DRIVER_LEVELS_MV, midway_thresholds, model_eye, peak_distortion_eye,
                 symbol_voltages, tracked_levels)
from prbs import prbs7_symbols
from pulse import read_pulse, read_table
from ser import harmful_offsets, per_symbol, ser_log10

PERIOD = 127            # PRBS7 symbols
SLOPE_STEP_PS = 1.0
DAC_CODES = 128
CODE_NAMES = ("dac_e0", "dac_e1", "dac_e2", "dac_o0", "dac_o1", "dac_o2")
RESIDUAL_OFFSET_MV = 6.0    # design value after trim
NOISE_SIGMAS = 4.75         # Gaussian tail at 1e-6


# INPUTS

def read_dac_curve(path):
    _, table = read_table(path, 2)
    if len(table) != DAC_CODES or not np.array_equal(table[:, 0], np.arange(DAC_CODES)):
        raise ValueError(f"{path}: expected codes 0..127 in order, one a line")
    thresholds = table[:, 1]
    if thresholds[-1] - thresholds[0] < 20.0:
        raise ValueError(f"{path}: span {thresholds[-1] - thresholds[0]:g} is not a DAC range in mV")
    return thresholds


def read_codes(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2:
            values[fields[0]] = fields[1]
    codes = []
    for name in CODE_NAMES:
        if name not in values:
            raise ValueError(f"{path}: no {name}")
        try:
            code = int(values[name])
        except ValueError:
            raise ValueError(f"{path}: {name} = {values[name]!r} is not an integer code") from None
        if not 0 <= code < DAC_CODES:
            raise ValueError(f"{path}: {name} = {code} is outside 0..127")
        codes.append(code)
    return np.array(codes).reshape(2, 3)


def nearest_codes(curve_mv, thresholds_mv):
    return np.array([int(np.argmin(np.abs(curve_mv - value))) for value in np.ravel(thresholds_mv)])


# MODEL

@dataclass
class Lane:
    pulse: object
    alpha: float
    outer_level_mv: float
    eye: object
    clock_ps: object     # ckp phase when ckn is its complement, else None
    phases_ps: tuple    # sampling phase of the even and odd bank after each symbol starts


def build(args):
    pulse = read_pulse(args.pulse)
    vin, vout = read_transfer(args.ctle)

    # Outer level and alpha are taken at the linear eye centre, where the cubic is defined.
    symbols = prbs7_symbols(PERIOD)
    linear = model_eye(pulse, symbols, 0.0)
    outer = DRIVER_LEVELS_MV[-1] * pulse.at(linear.center_ps)
    if outer <= 0:
        raise ValueError("main cursor at the eye centre is not positive, so the pulse polarity is reversed")
    if args.thd_db is None:
        limit = min(outer / small_signal_gain(vin, vout), -vin[0], vin[-1])
        alpha = fit_cubic(vin, vout, limit).alpha
    else:
        alpha = alpha_from_thd_db(args.thd_db, outer)

    eye = model_eye(pulse, symbols, alpha)

    # Each bank's clock is normally placed at its own phase, so both sample at the eye centre.
    # With --clock-ps, ckn is taken as the complement of ckp and the odd bank samples off
    # centre by the difference of the two clock-path delays.
    if args.clock_ps is None:
        clock = None
        phases = (eye.center_ps, eye.center_ps)
    else:
        clock = args.clock_ps
        phases = (clock + args.delay_even, clock + args.delay_odd)
    return Lane(pulse, alpha, outer, eye, clock, phases)


def bank_samples(lane, count, offset_ps=0.0):
    """Voltage of count PRBS7 symbols in steady state, each sampled at its own bank's phase."""
    symbols = np.array(prbs7_symbols(count))
    periodic = np.array(prbs7_symbols(PERIOD))
    voltages = np.empty(count)
    for bank, phase in enumerate(lane.phases_ps):
        values = symbol_voltages(lane.pulse, periodic, [phase + offset_ps], lane.alpha)[0]
        chosen = np.arange(count) % 2 == bank
        voltages[chosen] = values[np.arange(count)[chosen] % PERIOD]
    return symbols, voltages


def samples_and_slopes(lane, count):
    symbols, voltages = bank_samples(lane, count)
    _, later = bank_samples(lane, count, SLOPE_STEP_PS)
    _, earlier = bank_samples(lane, count, -SLOPE_STEP_PS)
    return symbols, voltages, (later - earlier) / (2 * SLOPE_STEP_PS)


def estimate(lane, bank_thresholds, noise_mv, jitter_ps, offset_mv=0.0, offsets_mv=None):
    # Two periods put every pattern in both banks.
    symbols, voltages, slopes = samples_and_slopes(lane, 2 * PERIOD)
    banks = np.arange(len(symbols)) % 2
    thresholds = np.array(bank_thresholds, dtype=float)
    if offsets_mv is not None:
        thresholds += np.reshape(offsets_mv, (2, 3))
    if offset_mv:
        thresholds += harmful_offsets(voltages, slopes, symbols, thresholds, banks, offset_mv,
                                      noise_mv, jitter_ps)
    return ser_log10(voltages, slopes, symbols, per_symbol(thresholds, banks), noise_mv, jitter_ps)


def per_bank(lane):
    symbols, voltages = bank_samples(lane, 2 * PERIOD)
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
STATE_NAMES = ("pulse", "ctle", "dac", "delay_even", "delay_odd", "clock_ps", "thd_db")


def save_state(args, out):
    lines = []
    for name in STATE_NAMES:
        value = getattr(args, name)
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
            if name in ("clock_ps", "thd_db"):
                continue
            raise ValueError(f"no {name} given or saved")
        setattr(args, name, value if name in ("pulse", "ctle", "dac") else float(value))


# COMMANDS

def run_eye(args):
    lane = build(args)
    curve = read_dac_curve(args.dac)
    if args.symbols < 1:
        raise ValueError("--symbols must be at least 1")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    _, voltages = bank_samples(lane, args.symbols)
    (out / "stream.txt").write_text("".join(f"{value:.3f}\n" for value in voltages))
    save_state(args, out)

    pd_eye = peak_distortion_eye(lane.pulse, lane.alpha)
    thresholds = midway(lane)
    rounded = curve[nearest_codes(curve, thresholds)].reshape(2, 3)
    ideal = estimate(lane, rounded, args.noise_mv, args.jitter_ps)
    margin = edge_margins(lane, thresholds).min()
    figures = {
        "model_eye_height_mv": lane.eye.height_mv,
        "model_eye_width_ui": lane.eye.width_ui,
        "model_worst_eye": lane.eye.worst_eye,
        "eye_center_ps": lane.eye.center_ps,
        "phase_even_ps": lane.eye.center_ps - args.delay_even,
        "phase_odd_ps": lane.eye.center_ps - args.delay_odd,
        "sample_phase_even_ps": lane.phases_ps[0],
        "sample_phase_odd_ps": lane.phases_ps[1],
        "pd_eye_height_mv": pd_eye.height_mv,
        "main_cursor_mv": lane.pulse.amplitude_mv * lane.pulse.at(lane.eye.center_ps),
        "outer_level_mv": lane.outer_level_mv,
        "alpha": lane.alpha,
        "thd_db": thd_db(lane.alpha, lane.outer_level_mv),
        "ideal_ser_log10": ideal,
        "margin_mv": margin,
        "budget_left_mv": margin - RESIDUAL_OFFSET_MV - NOISE_SIGMAS * args.noise_mv,
    }
    middles = eye_middles(lane)
    codes = nearest_codes(curve, middles).reshape(2, 3)
    for bank, prefix in enumerate("eo"):
        for eye in range(3):
            figures[f"eye_mid_{prefix}{eye}_mv"] = middles[bank, eye]
            figures[f"eye_mid_{prefix}{eye}_code"] = codes[bank, eye]
    if lane.clock_ps is not None:
        figures["clock_phase_ps"] = lane.clock_ps
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_estimate(args):
    load_state(args)
    lane = build(args)
    curve = read_dac_curve(args.dac)
    thresholds = curve[read_codes(args.codes)]
    value = estimate(lane, thresholds, args.noise_mv, args.jitter_ps, args.offset_mv, args.offsets_mv)
    print(f"noise_mv = {args.noise_mv:g}")
    print(f"jitter_ps = {args.jitter_ps:g}")
    print(f"offset_mv = {args.offset_mv:g}")
    print(f"thd_db = {thd_db(lane.alpha, lane.outer_level_mv):.6g}")
    print(f"ser_log10 = {value:.6g}")


def parser_for(command):
    # The estimate takes what it is not given from the eye run saved in --out.
    needed = command != "estimate"
    parser = argparse.ArgumentParser(prog=f"lane_model.py {command}")
    parser.add_argument("--pulse", required=needed, help="pulse response, time_s v_mV with header")
    parser.add_argument("--ctle", required=needed, help="static transfer, vin_mV vout_mV")
    parser.add_argument("--dac", required=needed, help="128 lines code threshold_mV")
    parser.add_argument("--delay-even", type=float, required=needed, help="ckp pin to even sampling instant, ps")
    parser.add_argument("--delay-odd", type=float, required=needed, help="ckn pin to odd sampling instant, ps")
    parser.add_argument("--thd-db", type=float, help="set alpha for this THD instead of the CTLE fit")
    parser.add_argument("--clock-ps", type=float,
                        help="ckp phase after the even symbol starts, with ckn its complement")
    parser.add_argument("--noise-mv", type=float, default=3.0)
    parser.add_argument("--jitter-ps", type=float, default=10.0)
    parser.add_argument("--out", required=needed, help="folder for stream.txt and the saved inputs")
    if command == "estimate":
        parser.add_argument("--codes", required=True, help="codes file from the harness")
        parser.add_argument("--offset-mv", type=float, default=0.0,
                            help="slicer offset applied in the harmful direction of each data slicer")
        parser.add_argument("--offsets-mv", type=float, nargs=6, metavar="MV",
                            help="offsets of slicers e0 e1 e2 o0 o1 o2, added to their thresholds")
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
