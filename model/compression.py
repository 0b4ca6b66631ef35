from dataclasses import dataclass

import numpy as np

from pulse import read_table


@dataclass
class CubicFit:
    gain: float         # small-signal gain g
    alpha_in: float     # 1/mV^2, Vout = g*(Vin - alpha_in*Vin^3)
    offset_mv: float
    vin_limit_mv: float

    @property
    def alpha(self):
        """The same cubic referred to the output, y = x - alpha*x^3 with x = g*Vin."""
        return self.alpha_in / self.gain ** 2


# CUBIC

def compress(v_mv, alpha):
    return v_mv - alpha * v_mv ** 3


def compress_slope(v_mv, alpha):
    return 1.0 - 3.0 * alpha * v_mv ** 2


# THD OF A SINE THROUGH THE CUBIC

def thd_ratio(alpha_a2):
    """Third harmonic over fundamental for a sine of peak A, given alpha*A^2.

    A negative alpha (an expanding stage) is allowed, since a fit can return one."""
    alpha_a2 = np.asarray(alpha_a2, dtype=float)
    if np.any(alpha_a2 >= 4.0 / 3.0):
        raise ValueError(f"alpha*A^2 = {alpha_a2} is not below 4/3, so the fundamental vanishes")
    return np.abs(alpha_a2 / 4) / (1 - 3 * alpha_a2 / 4)


def thd_db(alpha, amplitude_mv):
    ratio = thd_ratio(alpha * amplitude_mv ** 2)
    if ratio == 0:
        return -np.inf
    return float(20 * np.log10(ratio))


def alpha_a2_from_thd_db(thd):
    if not np.isfinite(thd) or thd >= 0:
        raise ValueError(f"THD {thd} dB must be a finite negative number")
    ratio = 10 ** (thd / 20)
    return 4 * ratio / (1 + 3 * ratio)


def alpha_from_thd_db(thd, amplitude_mv):
    if not amplitude_mv > 0:
        raise ValueError(f"amplitude {amplitude_mv} mV must be positive")
    return alpha_a2_from_thd_db(thd) / amplitude_mv ** 2


# FIT TO THE STATIC TRANSFER

def read_transfer(path):
    _, table = read_table(path, 2)
    vin, vout = table[:, 0], table[:, 1]
    if len(vin) < 7:
        raise ValueError(f"{path}: only {len(vin)} points in the static transfer")
    if np.any(np.diff(vin) <= 0):
        raise ValueError(f"{path}: vin_mV does not increase")
    if vin[0] >= 0 or vin[-1] <= 0:
        raise ValueError(f"{path}: the sweep must cross zero")

    # A sweep in volts would span under 2 units.
    if vin[-1] - vin[0] < 2.0 or np.max(np.abs(vout)) < 2.0:
        raise ValueError(f"{path}: columns are not in mV")
    return vin, vout


def fit_cubic(vin_mv, vout_mv, vin_limit_mv=None):
    """Least-squares fit of c0 + c1*Vin + c2*Vin^2 + c3*Vin^3 over |Vin| <= limit."""
    vin_mv = np.asarray(vin_mv, dtype=float)
    vout_mv = np.asarray(vout_mv, dtype=float)
    if vin_limit_mv is None:
        vin_limit_mv = float(np.min(np.abs([vin_mv[0], vin_mv[-1]])))
    inside = np.abs(vin_mv) <= vin_limit_mv
    if np.count_nonzero(inside) < 7:
        raise ValueError(f"fewer than 7 points within +-{vin_limit_mv:g} mV")

    # The even term absorbs systematic offset and asymmetry so it does not bias g or alpha.
    basis = np.vander(vin_mv[inside], 4, increasing=True)
    c0, c1, _, c3 = np.linalg.lstsq(basis, vout_mv[inside], rcond=None)[0]
    if c1 <= 0:
        raise ValueError(f"fitted gain {c1:g} is not positive")
    return CubicFit(gain=float(c1), alpha_in=float(-c3 / c1), offset_mv=float(c0),
                    vin_limit_mv=float(vin_limit_mv))


def small_signal_gain(vin_mv, vout_mv, span_mv=20.0):
    inside = np.abs(vin_mv) <= span_mv
    if np.count_nonzero(inside) < 2:
        inside = np.argsort(np.abs(vin_mv))[:3]
    return float(np.polyfit(vin_mv[inside], vout_mv[inside], 1)[0])
