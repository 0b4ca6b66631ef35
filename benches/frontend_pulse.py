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


def read_response(path):
    """Frequency (Hz) and complex response from the deck's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no response file")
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
        if len(values) != 3:
            raise ValueError(f"{path}:{number}: expected frequency, real and imaginary parts")
        rows.append(values)
    if len(rows) < 100:
        raise ValueError(f"{path}: {len(rows)} points is too few for a pulse response")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: response is not finite")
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("frontend_pulse: give the response file or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = Path(folder) / "frontend_response.txt"
    try:
        frequency, response = read_response(path)
        results = figures(frequency, response)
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
