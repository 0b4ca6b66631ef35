from dataclasses import dataclass

import numpy as np

from compression import compress
from prbs import LEVELS_MV
from pulse import cursors

DRIVER_LEVELS_MV = np.array(LEVELS_MV)
STEP_PS = 1.0


@dataclass
class Eye:
    phases_ps: np.ndarray   # one UI of sampling phases after the symbol starts at the driver
    heights_mv: np.ndarray  # (phase, eye) vertical opening of the lower, middle and upper eye
    ui_ps: float

    @property
    def best_heights_mv(self):
        return self.heights_mv.max(axis=0)

    @property
    def worst_eye(self):
        return int(np.argmin(self.best_heights_mv))

    @property
    def height_mv(self):
        return float(self.best_heights_mv[self.worst_eye])

    @property
    def width_ui(self):
        return float(np.mean(self.heights_mv[:, self.worst_eye] > 0))

    @property
    def center_ps(self):
        return float(self.phases_ps[np.argmax(self.heights_mv.min(axis=1))])

    @property
    def half_height_center_ps(self):
        """Midpoint of the worst eye's width at half its height.

        A narrow dip on the eye top, such as the slicers' own kickback at their sampling phase, moves
        the best phase but not this midpoint."""
        heights = self.heights_mv[:, self.worst_eye]
        peak = int(np.argmax(heights))
        half = heights[peak] / 2
        if half <= 0:
            raise ValueError("the worst eye is closed, so it has no half-height width")
        below = np.flatnonzero(heights < half)
        left = below[below < peak]
        right = below[below > peak]
        if not len(left) or not len(right):
            raise ValueError("the worst eye does not close to half its height inside the phase sweep")

        def crossing(inside, outside):
            fraction = (heights[inside] - half) / (heights[inside] - heights[outside])
            return self.phases_ps[inside] + fraction * (self.phases_ps[outside] - self.phases_ps[inside])

        return float((crossing(left[-1] + 1, left[-1]) + crossing(right[0] - 1, right[0])) / 2)


# EYE FROM SAMPLES

def eye_heights(samples_mv, symbols):
    """Opening of each of the three eyes at every phase, from samples of shape (phase, symbol)."""
    samples_mv = np.atleast_2d(samples_mv)
    symbols = np.asarray(symbols)
    if samples_mv.shape[1] != len(symbols):
        raise ValueError(f"{samples_mv.shape[1]} samples per phase for {len(symbols)} symbols")
    missing = [level for level in range(4) if not np.any(symbols == level)]
    if missing:
        raise ValueError(f"no symbol at level {missing}, so an eye is undefined")

    heights = np.empty((samples_mv.shape[0], 3))
    for eye in range(3):
        top_of_lower = samples_mv[:, symbols == eye].max(axis=1)
        bottom_of_upper = samples_mv[:, symbols == eye + 1].min(axis=1)
        heights[:, eye] = bottom_of_upper - top_of_lower
    return heights


def centred_eye(phases_ps, heights_mv, ui_ps):
    """Eye over the one UI of phases centred on the best common sampling phase."""
    best = phases_ps[np.argmax(heights_mv.min(axis=1))]
    window = (phases_ps >= best - ui_ps / 2) & (phases_ps < best + ui_ps / 2)
    if np.count_nonzero(window) < 0.95 * ui_ps / np.median(np.diff(phases_ps)):
        raise ValueError("the phase sweep does not cover one UI around the eye centre")
    return Eye(phases_ps[window], heights_mv[window], ui_ps)


def sweep_phases(center_ps, ui_ps, step_ps=STEP_PS):
    """Two UI of phases around a first guess, so the final one-UI window can be centred."""
    count = int(round(2 * ui_ps / step_ps))
    return center_ps - ui_ps + step_ps * np.arange(count)


# SUPERPOSITION

def cursor_matrix(pulse, phases_ps):
    pre = int(np.floor(np.max(phases_ps) / pulse.ui_ps)) + 1
    post = int(np.ceil((pulse.tau_ps[-1] - np.min(phases_ps)) / pulse.ui_ps))
    rows = [cursors(pulse, phase, pre, post)[1] for phase in np.atleast_1d(phases_ps)]
    return np.arange(-pre, post + 1), np.array(rows)


def superpose(pulse, levels_mv, phases_ps, periodic=True):
    """Linear slicer-input voltage v[phase, n] = sum_k a[n-k] h(phase + k*UI)."""
    levels_mv = np.asarray(levels_mv, dtype=float)
    count = len(levels_mv)
    index, matrix = cursor_matrix(pulse, phases_ps)
    history = np.arange(count)[:, None] - index[None, :]
    if periodic:
        past = levels_mv[history % count]
    else:
        inside = (history >= 0) & (history < count)
        past = np.where(inside, levels_mv[np.clip(history, 0, count - 1)], 0.0)
    return matrix @ past.T


def symbol_voltages(pulse, symbols, phases_ps, alpha, periodic=True):
    levels = DRIVER_LEVELS_MV[np.asarray(symbols)]
    return compress(superpose(pulse, levels, phases_ps, periodic), alpha)


def swept_eye(pulse, symbols, alpha, step_ps=STEP_PS):
    """Eye over the whole two-UI sweep about the pulse peak.

    Its half-height centre is the placement. The one-UI window of model_eye is centred on the best
    phase, and a dip near one edge of a wide eye top can push a half-height crossing out of it."""
    phases = sweep_phases(pulse.peak_ps(), pulse.ui_ps, step_ps)
    samples = symbol_voltages(pulse, symbols, phases, alpha)
    return Eye(phases, eye_heights(samples, symbols), pulse.ui_ps)


def model_eye(pulse, symbols, alpha, step_ps=STEP_PS):
    """Eye of a periodic symbol sequence through the pulse response and the cubic."""
    swept = swept_eye(pulse, symbols, alpha, step_ps)
    return centred_eye(swept.phases_ps, swept.heights_mv, pulse.ui_ps)


# PEAK DISTORTION

def cubic_range(low_mv, high_mv, alpha):
    """Smallest and largest of x - alpha*x^3 over [low, high], element by element."""
    low_mv = np.asarray(low_mv, dtype=float)
    high_mv = np.asarray(high_mv, dtype=float)
    ends = compress(low_mv, alpha), compress(high_mv, alpha)
    smallest, largest = np.minimum(*ends), np.maximum(*ends)
    if alpha > 0:
        for turn in (-1.0 / np.sqrt(3.0 * alpha), 1.0 / np.sqrt(3.0 * alpha)):
            inside = (low_mv < turn) & (turn < high_mv)
            value = compress(turn, alpha)
            smallest = np.where(inside, np.minimum(smallest, value), smallest)
            largest = np.where(inside, np.maximum(largest, value), largest)
    return smallest, largest


def peak_distortion_heights(main_mv, isi_mv, alpha):
    """Worst-case opening of the three eyes for a main cursor and a total |ISI| per mV of level."""
    levels = DRIVER_LEVELS_MV * main_mv
    spread = DRIVER_LEVELS_MV.max() * isi_mv
    heights = []
    for eye in range(3):
        lower = cubic_range(levels[eye] - spread, levels[eye] + spread, alpha)
        upper = cubic_range(levels[eye + 1] - spread, levels[eye + 1] + spread, alpha)
        heights.append(upper[0] - lower[1])
    return np.array(heights)


def peak_distortion_eye(pulse, alpha, step_ps=STEP_PS):
    phases = sweep_phases(pulse.peak_ps(), pulse.ui_ps, step_ps)
    index, matrix = cursor_matrix(pulse, phases)
    main = matrix[:, index == 0][:, 0]
    isi = np.abs(matrix[:, index != 0]).sum(axis=1)
    heights = np.array([peak_distortion_heights(m, d, alpha) for m, d in zip(main, isi)])
    return centred_eye(phases, heights, pulse.ui_ps)


# TRANSISTOR WAVEFORM

def check_waveform(time_s, v_mv):
    time_s = np.asarray(time_s, dtype=float)
    v_mv = np.asarray(v_mv, dtype=float)
    if time_s.ndim != 1 or time_s.shape != v_mv.shape or len(time_s) < 20:
        raise ValueError("waveform needs matching time and voltage columns of at least 20 samples")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(v_mv))):
        raise ValueError("waveform holds a non-finite value")
    if np.any(np.diff(time_s) <= 0):
        raise ValueError("waveform time does not increase")
    if time_s[-1] > 1e-3:
        raise ValueError(f"waveform time reaches {time_s[-1]:g}, so it is not in seconds")
    swing = np.max(v_mv) - np.min(v_mv)
    if not 5.0 <= swing <= 5000.0:
        raise ValueError(f"waveform swing {swing:g} is not a slicer-input swing in mV")
    return time_s * 1e12, v_mv


def align(time_ps, v_mv, symbols, first_ps, ui_ps, latency_ps=(0.0, 20000.0)):
    """Latency (ps) from the driver's symbol start that maximises the cross-correlation
    of the waveform with the sent symbols held for one UI each."""
    grid = np.arange(time_ps[0], time_ps[-1], STEP_PS)
    received = np.interp(grid, time_ps, v_mv)
    received -= received.mean()

    slot = np.floor((grid - first_ps) / ui_ps).astype(int)
    sent_at = (slot >= 0) & (slot < len(symbols))
    reference = np.where(sent_at, DRIVER_LEVELS_MV[np.asarray(symbols)][np.clip(slot, 0, len(symbols) - 1)], 0.0)

    # PRBS7 repeats every 127 UI, so the search must stay well inside half of that.
    lags = np.arange(int(latency_ps[0] / STEP_PS), int(latency_ps[1] / STEP_PS) + 1)
    lags = lags[lags < len(grid)]
    spectrum = np.fft.rfft(received, 2 * len(grid)) * np.conj(np.fft.rfft(reference, 2 * len(grid)))
    correlation = np.fft.irfft(spectrum)[lags]
    return float(lags[np.argmax(correlation)] * STEP_PS)


def waveform_eye(time_s, v_mv, symbols, first_ps, ui_ps, skip=0, latency_ps=(0.0, 20000.0),
                 step_ps=STEP_PS):
    """Eye of a simulated slicer-input waveform; phases count from each symbol's start at the driver."""
    time_ps, v_mv = check_waveform(time_s, v_mv)
    symbols = np.asarray(symbols)
    if len(symbols) == 0 or np.any((symbols < 0) | (symbols > 3)):
        raise ValueError("sent symbols must be levels 0..3")
    lag = align(time_ps, v_mv, symbols, first_ps, ui_ps, latency_ps)

    # The sweep spans lag - UI/2 .. lag + 3UI/2, so keep symbols sampled inside the record.
    phases = sweep_phases(lag + ui_ps / 2, ui_ps, step_ps)
    starts = first_ps + ui_ps * np.arange(len(symbols))
    usable = np.arange(len(symbols)) >= skip
    usable &= starts + phases[0] >= time_ps[0]
    usable &= starts + phases[-1] <= time_ps[-1]
    if np.count_nonzero(usable) < 32:
        raise ValueError(f"only {np.count_nonzero(usable)} symbols lie inside the waveform after the lead-in")

    instants = starts[usable][None, :] + phases[:, None]
    samples = np.interp(instants, time_ps, v_mv)
    return centred_eye(phases, eye_heights(samples, symbols[usable]), ui_ps)


# LEVELS AND THRESHOLDS

def tracked_levels(samples_mv, symbols):
    """Median of the samples at each level, where sign-sign loops that take every symbol settle."""
    symbols = np.asarray(symbols)
    return np.array([np.median(samples_mv[symbols == level]) for level in range(4)])


def midway_thresholds(levels_mv):
    levels_mv = np.asarray(levels_mv)
    return (levels_mv[:-1] + levels_mv[1:]) / 2
