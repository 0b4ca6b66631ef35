#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

UI = 500e-12
EDGE = 80e-12              # 0 to 100 %
LEVEL = 0.4                # differential across 100 ohm
SOURCE_OHMS = 50.0         # a side
PAD_FARADS = 200e-15       # a side, at the driver
PRE_CURSORS = 2
POST_CURSORS = 16
UPSAMPLE = 8

SETTLED = 6e-9             # channel (about 4 ns) and driver start behind us
WINDOW = 25e-12            # each side of the sampling instant
LEAST_EDGES = 10
STEP_REACH = 400e-12       # farthest a delay step's crossing may sit from its clock edge
BRACKET_SLACK = 5e-12


def read_table(path, columns, what):
    """Rows of numbers from a file of the deck, with an optional header line."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no {what} file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1:
                continue
            raise ValueError(f"{path}:{number}: not a number: {line!r}") from None
        if len(values) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} columns of {what}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no {what}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: {what} is not finite")
    return data


def read_response(path):
    """Frequency (Hz) and complex response from the deck's wrdata file."""
    data = read_table(path, 3, "response")
    if len(data) < 100:
        raise ValueError(f"{path}: {len(data)} points is too few for a pulse response")
    frequency = data[:, 0]
    step = frequency[0]
    if step <= 0 or not np.allclose(np.diff(frequency), step, rtol=1e-6):
        raise ValueError(f"{path}: frequencies must be a linear grid starting one step above zero")
    return frequency, data[:, 1] + 1j * data[:, 2]


def dc_value(frequency, response):
    """Response at 0 Hz from the lowest two points.

    The phase of the lowest point is mostly the channel's delay (about 40 degrees at 25 MHz),
    so its real part alone would understate the DC gain. The delay is taken from the phase
    slope and removed before the sign is read."""
    phase = np.unwrap(np.angle(response[:2]))
    delay = -(phase[1] - phase[0]) / (2 * np.pi * (frequency[1] - frequency[0]))
    aligned = response[0] * np.exp(2j * np.pi * frequency[0] * delay)
    return abs(response[0]) * np.sign(aligned.real)


def pulse_response(frequency, response, level=LEVEL, ui=UI, edge=EDGE,
                   source_ohms=SOURCE_OHMS, pad_farads=PAD_FARADS):
    """Time (s) and output (V) for one symbol of +level on a zero background.

    The response is taken from the open-circuit voltage behind the driver's 50 ohm and pad
    capacitance, so the driver's own pole is applied here."""
    step = frequency[0]
    grid = np.concatenate(([0.0], frequency))
    values = np.concatenate(([dc_value(frequency, response)], response))
    omega = 2 * np.pi * grid
    emf = 2 * level * ui * np.sinc(grid * ui) * np.sinc(grid * edge) * np.exp(-1j * omega * ui / 2)
    thevenin = 1 / (1 + 1j * omega * source_ohms * pad_farads)
    spectrum = emf * thevenin * values

    points = 2 * len(grid) * UPSAMPLE
    padded = np.zeros(points // 2 + 1, dtype=complex)
    padded[:len(grid)] = spectrum
    total_time = 1 / step
    output = np.fft.irfft(padded, points) * points / total_time
    time = np.arange(points) * total_time / points
    return time, output


def cursors(time, output, ui=UI, pre=PRE_CURSORS, post=POST_CURSORS):
    """Cursors from pre UI before the peak to post UI after it, main cursor at index pre."""
    peak = int(np.argmax(output))
    if output[peak] <= abs(output.min()):
        raise ValueError("pulse response has no positive main cursor")
    times = time[peak] + ui * np.arange(-pre, post + 1)
    if times[0] < time[0] or times[-1] > time[-1]:
        raise ValueError("pulse response window is too short for the cursors")
    return np.interp(times, time, output)


def figures(frequency, response):
    time, output = pulse_response(frequency, response)
    values = cursors(time, output)
    main = values[PRE_CURSORS]
    isi = np.abs(values).sum() - abs(main)
    return {
        "outer_level_mv": 1000 * main,
        "cursor_pre_mv": 1000 * values[PRE_CURSORS - 1],
        "cursor_post1_mv": 1000 * values[PRE_CURSORS + 1],
        "cursor_post2_mv": 1000 * values[PRE_CURSORS + 2],
        "residual_isi_pct": 100 * isi / main,
    }


def read_waveforms(path):
    """Time (s), slicer-input residual (V) and both clocks from the transient record.

    ngspice writes some time points twice, so a repeated time is dropped."""
    data = read_table(path, 4, "residual record")
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        raise ValueError(f"{path}: time runs backwards")
    keep = np.concatenate(([True], steps > 0))
    if keep.sum() < 100:
        raise ValueError(f"{path}: {keep.sum()} points is too few for a residual record")
    return time[keep], data[keep, 1], data[keep, 2], data[keep, 3]


def read_steps(path):
    """(crossing time, seen) of every delay step in the order the deck ran them."""
    data = read_table(path, 3, "delay steps")
    steps = []
    for test, crossing, seen in data:
        if seen not in (0, 1):
            raise ValueError(f"{path}: step {test:.0f} has no decision ({seen:g})")
        steps.append((crossing, bool(seen)))
    return steps


def rising_edges(time, clock):
    """Times at which the clock rises through the middle of its swing, between simulated points."""
    low, high = clock.min(), clock.max()
    if high - low <= 0:
        raise ValueError("the clock does not switch")
    middle = (low + high) / 2
    index = np.nonzero((clock[:-1] < middle) & (clock[1:] >= middle))[0]
    fraction = (middle - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sampling_delay(steps, edges):
    """Delay (s) from the clock's middle to the effective sampling instant.

    Each step's crossing is taken against its nearest clock edge. The instant lies midway between
    the latest crossing that the slicer took and the earliest one that it missed."""
    edges = np.asarray(edges)
    if len(edges) == 0:
        raise ValueError("no clock edges for the delay steps")
    seen, missed = [], []
    for crossing, taken in steps:
        edge = edges[np.argmin(np.abs(edges - crossing))]
        if abs(crossing - edge) > STEP_REACH:
            raise ValueError(f"a delay step crossing at {crossing * 1e9:.3f} ns has no clock edge near it")
        (seen if taken else missed).append(crossing - edge)
    if not seen or not missed:
        raise ValueError("the delay steps do not bracket the sampling instant")
    early, late = max(seen), min(missed)
    if early > late + BRACKET_SLACK:
        raise ValueError(f"a step crossing {early * 1e12:.1f} ps after its edge was taken and one at "
                         f"{late * 1e12:.1f} ps was missed")
    return (early + late) / 2


def sampled_residual(time, residual, edges, delay, window=WINDOW, settled=SETTLED):
    """Worst |residual| (V) within window of each settled edge's sampling instant.

    A window that runs past the record is left out, since the record holds no sample there."""
    worst = None
    counted = 0
    for edge in np.sort(edges):
        centre = edge + delay
        start, stop = centre - window, centre + window
        if edge < settled or stop > time[-1]:
            continue
        inside = (time > start) & (time < stop)
        values = np.concatenate((residual[inside], np.interp([start, stop], time, residual)))
        peak = np.abs(values).max()
        worst = peak if worst is None else max(worst, peak)
        counted += 1
    if counted < LEAST_EDGES:
        raise ValueError(f"{counted} settled clock edges is too few for the cal residual")
    return worst


def residual_figures(residual_path, steps_path):
    time, residual, clock, clock_inverted = read_waveforms(residual_path)
    edges = rising_edges(time, clock)
    delay = sampling_delay(read_steps(steps_path), edges)
    both = np.concatenate((edges, rising_edges(time, clock_inverted)))
    return {
        "sample_delay_ps": 1e12 * delay,
        "cal_residual_sampled_mv": 1000 * sampled_residual(time, residual, both, delay),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        folder = Path(argv[0])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("frontend_pulse: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        folder = Path(folder)
    try:
        frequency, response = read_response(folder / "frontend_response.txt")
        results = figures(frequency, response)
        results.update(residual_figures(folder / "frontend_residual.txt", folder / "frontend_steps.txt"))
    except ValueError as error:
        print(f"frontend_pulse: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if not math.isfinite(value):
            print(f"frontend_pulse: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
