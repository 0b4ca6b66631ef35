from dataclasses import dataclass, field
from typing import Callable

import numpy as np
from scipy.special import log_ndtr, logsumexp

NOISE_MV = 3.0
JITTER_PS = 10.0
POINTS_PER_SIGMA = 10
FIRST_SIGMAS = 8.0
MOST_SIGMAS = 20.0
TAIL_DECADES = 2.0      # the jitter cut-off must hide less than 1 % of the rate


# JITTER GRID

def jitter_grid(jitter_ps, sigmas):
    """Timing offsets (ps) and natural-log weights of Gaussian jitter cut off at +-sigmas."""
    if jitter_ps < 0:
        raise ValueError("jitter must not be negative")
    if jitter_ps == 0:
        return np.zeros(1), np.zeros(1)
    count = int(np.ceil(sigmas * POINTS_PER_SIGMA))
    units = np.arange(-count, count + 1) / POINTS_PER_SIGMA
    log_weights = -units ** 2 / 2
    return units * jitter_ps, log_weights - logsumexp(log_weights)


def sigmas_for(rate_log10):
    """Cut-off that leaves a two-sided tail at least TAIL_DECADES below the rate, from 2Q(z) < exp(-z^2/2)."""
    return float(np.sqrt(2.0 * (TAIL_DECADES - rate_log10) * np.log(10.0)))


# SAMPLE SETS

@dataclass
class Samples:
    """Symbols with their bank and weight, and their slicer-input voltage around the sampling instant.

    wave(offsets_ps) returns two (symbol, offset) arrays in mV: the voltage that is compared with
    the threshold above the symbol and the one compared with the threshold below. They differ only
    where part of the ISI is taken at its worst."""
    symbols: np.ndarray
    banks: np.ndarray
    weights: np.ndarray
    wave: Callable
    cache: dict = field(default_factory=dict, repr=False)

    def __post_init__(self):
        self.symbols = np.asarray(self.symbols, dtype=int)
        self.banks = np.asarray(self.banks, dtype=int)
        self.weights = np.broadcast_to(np.asarray(self.weights, dtype=float), self.symbols.shape)
        if np.any((self.symbols < 0) | (self.symbols > 3)):
            raise ValueError("symbols must be levels 0..3")
        if self.banks.shape != self.symbols.shape or np.any((self.banks < 0) | (self.banks > 1)):
            raise ValueError("every symbol needs a bank, 0 (even) or 1 (odd)")
        if np.any(self.weights <= 0) or not np.isclose(self.weights.sum(), 1.0):
            raise ValueError("symbol weights must be positive and add up to 1")

    def at(self, offsets_ps):
        key = (len(offsets_ps), float(offsets_ps[0]), float(offsets_ps[-1]))
        if key not in self.cache:
            above, below = self.wave(offsets_ps)
            shape = (len(self.symbols), len(offsets_ps))
            if np.shape(above) != shape or np.shape(below) != shape:
                raise ValueError(f"waveform has shape {np.shape(above)}, expected {shape}")
            self.cache[key] = (np.asarray(above, dtype=float), np.asarray(below, dtype=float))
        return self.cache[key]


# ERROR RATE

def bank_thresholds_for(samples, bank_thresholds_mv):
    thresholds = np.asarray(bank_thresholds_mv, dtype=float)
    if thresholds.shape == (3,):
        thresholds = np.tile(thresholds, (2, 1))
    if thresholds.shape != (2, 3):
        raise ValueError(f"thresholds must be 3 or 2 x 3 values, not shape {thresholds.shape}")
    if np.any(np.diff(thresholds, axis=1) <= 0):
        raise ValueError("thresholds are not in rising order")
    return thresholds[samples.banks]


def log_rate(samples, bank_thresholds_mv, noise_mv, offsets_ps, log_weights):
    """Natural log of the weighted mean chance of a wrong decision, over the given timing grid."""
    thresholds = bank_thresholds_for(samples, bank_thresholds_mv)
    above_mv, below_mv = samples.at(offsets_ps)
    rows = np.arange(len(samples.symbols))
    terms = []

    upper = samples.symbols < 3
    limit = thresholds[rows[upper], samples.symbols[upper]][:, None]
    crossing = log_ndtr((above_mv[upper] - limit) / noise_mv) + log_weights
    terms.append(logsumexp(crossing, axis=1) + np.log(samples.weights[upper]))

    lower = samples.symbols > 0
    limit = thresholds[rows[lower], samples.symbols[lower] - 1][:, None]
    crossing = log_ndtr((limit - below_mv[lower]) / noise_mv) + log_weights
    terms.append(logsumexp(crossing, axis=1) + np.log(samples.weights[lower]))
    return float(logsumexp(np.concatenate(terms)))


@dataclass
class Estimate:
    rate_log10: float
    sigmas: float       # jitter cut-off used, in sigma


def estimate(samples, bank_thresholds_mv, noise_mv=NOISE_MV, jitter_ps=JITTER_PS):
    """Estimated log10 symbol error rate with Gaussian noise and Gaussian jitter.

    The jitter is integrated over the waveform itself on a grid of tenth-sigma steps. The grid
    starts at +-8 sigma and is widened until the cut-off tail lies two decades below the rate.
    A symbol that crosses both neighbours is counted twice, which only matters near 1e-1."""
    if not noise_mv > 0:
        raise ValueError("noise must be positive")
    sigmas = FIRST_SIGMAS
    while True:
        offsets, log_weights = jitter_grid(jitter_ps, sigmas)
        rate = log_rate(samples, bank_thresholds_mv, noise_mv, offsets, log_weights) / np.log(10.0)
        needed = sigmas_for(rate)
        if jitter_ps == 0 or needed <= sigmas or sigmas >= MOST_SIGMAS:
            return Estimate(rate, sigmas if jitter_ps else 0.0)
        sigmas = min(MOST_SIGMAS, np.ceil(needed))


def ser_log10(samples, bank_thresholds_mv, noise_mv=NOISE_MV, jitter_ps=JITTER_PS):
    return estimate(samples, bank_thresholds_mv, noise_mv, jitter_ps).rate_log10


# OFFSETS

def harmful_offsets(sample_sets, bank_thresholds_mv, offset_mv, noise_mv=NOISE_MV, jitter_ps=JITTER_PS):
    """Offset of +-offset_mv on every slicer (bank, slicer) in the direction that raises the worst
    estimate over the sample sets most, each slicer tried alone with the others at zero."""
    base = np.asarray(bank_thresholds_mv, dtype=float)
    offsets = np.zeros_like(base)
    for slicer in np.ndindex(base.shape):
        rates = []
        for sign in (+1.0, -1.0):
            trial = base.copy()
            trial[slicer] += sign * offset_mv
            rates.append(max(ser_log10(samples, trial, noise_mv, jitter_ps) for samples in sample_sets))
        offsets[slicer] = offset_mv if rates[0] >= rates[1] else -offset_mv
    return offsets
