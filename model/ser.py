import numpy as np
from scipy.special import log_ndtr, logsumexp

NOISE_MV = 3.0
JITTER_PS = 10.0


def total_sigma_mv(slopes_mv_per_ps, noise_mv, jitter_ps):
    """Gaussian noise plus jitter turned into voltage through the local slope."""
    if noise_mv < 0 or jitter_ps < 0:
        raise ValueError("noise and jitter must not be negative")
    sigma = np.sqrt(noise_mv ** 2 + (np.asarray(slopes_mv_per_ps) * jitter_ps) ** 2)
    if np.any(sigma <= 0):
        raise ValueError("zero noise and zero jitter give no error rate")
    return sigma


def log_error_terms(voltages_mv, symbols, thresholds_mv, sigma_mv):
    """Natural log of the chance that each symbol crosses its upper and lower threshold."""
    voltages_mv = np.asarray(voltages_mv, dtype=float)
    symbols = np.asarray(symbols)
    thresholds_mv = np.broadcast_to(np.asarray(thresholds_mv, dtype=float), (len(symbols), 3))
    if np.any(np.diff(thresholds_mv, axis=1) <= 0):
        raise ValueError("thresholds are not in rising order")
    sigma_mv = np.broadcast_to(sigma_mv, voltages_mv.shape)

    rows = np.arange(len(symbols))
    terms = []
    upper = symbols < 3
    above = thresholds_mv[rows[upper], symbols[upper]]
    terms.append(log_ndtr((voltages_mv[upper] - above) / sigma_mv[upper]))
    lower = symbols > 0
    below = thresholds_mv[rows[lower], symbols[lower] - 1]
    terms.append(log_ndtr((below - voltages_mv[lower]) / sigma_mv[lower]))
    return np.concatenate(terms)


def ser_log10(voltages_mv, slopes_mv_per_ps, symbols, thresholds_mv, noise_mv=NOISE_MV, jitter_ps=JITTER_PS):
    """Estimated log10 symbol error rate, averaged over the given symbols.

    A symbol that crosses both neighbours is counted twice, which only matters near 1e-1."""
    sigma = total_sigma_mv(slopes_mv_per_ps, noise_mv, jitter_ps)
    terms = log_error_terms(voltages_mv, symbols, thresholds_mv, sigma)
    return float((logsumexp(terms) - np.log(len(symbols))) / np.log(10))


def per_symbol(bank_thresholds_mv, banks):
    """Thresholds (symbol, slicer) from each bank's three thresholds and each symbol's bank."""
    return np.asarray(bank_thresholds_mv, dtype=float)[np.asarray(banks)]


def harmful_offsets(voltages_mv, slopes_mv_per_ps, symbols, bank_thresholds_mv, banks, offset_mv,
                    noise_mv=NOISE_MV, jitter_ps=JITTER_PS):
    """Offset of +-offset_mv on every slicer (bank, slicer) in the direction that raises the
    error rate most, each slicer tried alone with the others at zero."""
    base = np.asarray(bank_thresholds_mv, dtype=float)
    offsets = np.zeros_like(base)
    for slicer in np.ndindex(base.shape):
        rates = []
        for sign in (+1.0, -1.0):
            trial = base.copy()
            trial[slicer] += sign * offset_mv
            rates.append(ser_log10(voltages_mv, slopes_mv_per_ps, symbols, per_symbol(trial, banks),
                                   noise_mv, jitter_ps))
        offsets[slicer] = offset_mv if rates[0] >= rates[1] else -offset_mv
    return offsets
