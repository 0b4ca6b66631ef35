from dataclasses import dataclass
from pathlib import Path

import numpy as np

STEP_PS = 1.0
HEADER_KEYS = ("amplitude_mv", "ui_ps", "t0_ps")


@dataclass
class Pulse:
    tau_ps: np.ndarray      # time after the driver's pulse starts, uniform STEP_PS grid
    response: np.ndarray    # slicer-input mV per mV of driver level
    ui_ps: float
    amplitude_mv: float
    baseline_mv: float

    def at(self, tau_ps):
        """Response per mV at any time after the pulse start; zero outside the record."""
        return np.interp(tau_ps, self.tau_ps, self.response, left=0.0, right=0.0)

    def peak_ps(self):
        return float(self.tau_ps[np.argmax(np.abs(self.response))])


# READING

def read_table(path, columns):
    """Numeric rows of a text file, with '#' lines returned as a list of headers.
    With columns None, every row must have as many as the first."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    headers, rows = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("#"):
            headers.append(line[1:].strip())
            continue
        fields = line.split()
        if columns is None and not rows:
            columns = len(fields)
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return headers, table


def parse_header(headers, path):
    values = {}
    for header in headers:
        fields = header.split()
        if len(fields) == 2 and fields[0] in HEADER_KEYS:
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise ValueError(f"{path}: bad header value {header!r}") from None
    missing = [key for key in HEADER_KEYS if key not in values]
    if missing:
        raise ValueError(f"{path}: header lacks {', '.join(missing)}")
    return values


def read_pulse(path):
    headers, table = read_table(path, 2)
    header = parse_header(headers, path)
    time_ps = table[:, 0] * 1e12
    return make_pulse(time_ps, table[:, 1], header["amplitude_mv"], header["ui_ps"], header["t0_ps"],
                      source=str(path))


# NORMALISATION

def remove_baseline(time_ps, v_mv, t0_ps):
    """Response with the level before the pulse starts taken off, and that level."""
    before = v_mv[time_ps < t0_ps]
    if len(before) < 3:
        raise ValueError("fewer than 3 samples before the pulse starts, so no baseline")
    baseline = float(np.median(before))
    return v_mv - baseline, baseline


def make_pulse(time_ps, v_mv, amplitude_mv, ui_ps, t0_ps, source="pulse"):
    time_ps = np.asarray(time_ps, dtype=float)
    v_mv = np.asarray(v_mv, dtype=float)

    # units and shape
    if len(time_ps) < 20:
        raise ValueError(f"{source}: only {len(time_ps)} samples")
    if np.any(np.diff(time_ps) <= 0):
        raise ValueError(f"{source}: time does not increase")
    if time_ps[-1] > 1e9 or time_ps[-1] - time_ps[0] < 1.0:
        raise ValueError(f"{source}: time column is not in seconds (span {time_ps[-1] - time_ps[0]:g} ps)")
    if not 50.0 <= ui_ps <= 5000.0:
        raise ValueError(f"{source}: ui_ps {ui_ps:g} is not a UI in ps")
    if amplitude_mv == 0 or not abs(amplitude_mv) <= 2000:
        raise ValueError(f"{source}: amplitude_mv {amplitude_mv:g} is not a driver level in mV")
    if not time_ps[0] < t0_ps < time_ps[-1]:
        raise ValueError(f"{source}: t0_ps {t0_ps:g} lies outside the record")
    if time_ps[-1] - t0_ps < 4 * ui_ps:
        raise ValueError(f"{source}: record ends {time_ps[-1] - t0_ps:.0f} ps after the pulse, under 4 UI")

    response_mv, baseline = remove_baseline(time_ps, v_mv, t0_ps)

    # A response in volts, or far beyond any gain the path has, is a unit slip.
    ratio = np.max(np.abs(response_mv)) / abs(amplitude_mv)
    if not 0.02 <= ratio <= 5.0:
        raise ValueError(f"{source}: peak response is {ratio:.3g} of the driver level, so a column is not in mV")

    tau_ps = np.arange(0.0, time_ps[-1] - t0_ps, STEP_PS)
    response = np.interp(tau_ps + t0_ps, time_ps, response_mv) / amplitude_mv

    # A pulse cut off before it settles would hide its tail ISI.
    tail = np.max(np.abs(response[tau_ps > tau_ps[-1] - ui_ps]))
    if tail > 0.05 * np.max(np.abs(response)):
        raise ValueError(f"{source}: response has not settled by the end of the record")

    return Pulse(tau_ps, response, float(ui_ps), float(amplitude_mv), baseline)


# CURSORS

def cursors(pulse, phase_ps, pre=None, post=None):
    """Cursor values h(phase + k*UI) for k = -pre .. post, as (k, h)."""
    ui = pulse.ui_ps
    if pre is None:
        pre = int(np.floor(phase_ps / ui)) + 1
    if post is None:
        post = int(np.ceil((pulse.tau_ps[-1] - phase_ps) / ui))
    index = np.arange(-pre, post + 1)
    return index, pulse.at(phase_ps + index * ui)


def main_cursor(pulse, phase_ps):
    return float(pulse.at(phase_ps))
