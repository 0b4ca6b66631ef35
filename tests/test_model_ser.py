import numpy as np
import pytest
from scipy.integrate import quad
from scipy.stats import norm

from ser import Samples, estimate, harmful_offsets, jitter_grid, ser_log10

THRESHOLDS = [-160.0, 0.0, 160.0]


def fixed_samples(voltages_mv, symbols, banks=None, weights=None):
    """Samples that hold one voltage whatever the timing offset (no jitter term)."""
    voltages_mv = np.asarray(voltages_mv, dtype=float)
    count = len(voltages_mv)

    def wave(offsets_ps):
        values = np.repeat(voltages_mv[:, None], len(offsets_ps), axis=1)
        return values, values

    return Samples(symbols, np.zeros(count, dtype=int) if banks is None else banks,
                   np.full(count, 1.0 / count) if weights is None else weights, wave)


def waveform_samples(shape, symbol=2):
    """One symbol whose voltage follows shape(t) around its sampling instant."""
    def wave(offsets_ps):
        values = shape(np.asarray(offsets_ps))[None, :]
        return values, values
    return Samples([symbol], [0], [1.0], wave)


def jittered_rate(shape, threshold_mv, noise_mv, jitter_ps, split_ps=()):
    """Chance of a level-2 symbol crossing the threshold above it, by adaptive quadrature."""
    def integrand(t):
        return norm.pdf(t, scale=jitter_ps) * norm.sf((threshold_mv - shape(t)) / noise_mv)
    edges = [-np.inf, *split_ps, np.inf]
    return sum(quad(integrand, a, b, epsabs=0, epsrel=1e-10, limit=200)[0] for a, b in zip(edges, edges[1:]))


# NOISE

def test_noise_only_known_answer():
    # a level-1 symbol 80 mV from both its thresholds
    rate = ser_log10(fixed_samples([-80.0], [1]), THRESHOLDS, noise_mv=20.0, jitter_ps=10.0)
    assert rate == pytest.approx(np.log10(2 * norm.sf(4.0)), abs=1e-9)
    doubled = ser_log10(fixed_samples([-80.0], [1]), THRESHOLDS, noise_mv=40.0, jitter_ps=10.0)
    assert doubled == pytest.approx(np.log10(2 * norm.sf(2.0)), abs=1e-9)


def test_outer_levels_cross_one_side_only():
    rate = ser_log10(fixed_samples([200.0, -200.0], [3, 0]), THRESHOLDS, noise_mv=20.0, jitter_ps=0.0)
    assert rate == pytest.approx(np.log10(norm.sf(2.0)), abs=1e-9)


def test_weights_and_banks():
    # the odd bank's symbol sits nearer its own threshold and carries three quarters of the weight
    samples = fixed_samples([100.0, 100.0], [2, 2], banks=[0, 1], weights=[0.25, 0.75])
    rate = ser_log10(samples, [[-160.0, 0.0, 160.0], [-160.0, 0.0, 130.0]], noise_mv=10.0, jitter_ps=0.0)
    expected = 0.25 * (norm.sf(6.0) + norm.sf(10.0)) + 0.75 * (norm.sf(3.0) + norm.sf(10.0))
    assert rate == pytest.approx(np.log10(expected), abs=1e-9)


def test_very_low_rate_does_not_underflow():
    rate = ser_log10(fixed_samples([-80.0], [1]), THRESHOLDS, noise_mv=1.0, jitter_ps=0.0)
    assert rate == pytest.approx(np.log10(2.0) + norm.logsf(80.0) / np.log(10), abs=1e-6)
    assert rate < -1000


def test_wrong_symbol_lands_above_threshold():
    assert ser_log10(fixed_samples([-150.0], [0]), THRESHOLDS, 3.0, 0.0) > np.log10(0.5)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        ser_log10(fixed_samples([0.0], [1]), [0.0, -160.0, 160.0])
    with pytest.raises(ValueError):
        ser_log10(fixed_samples([0.0], [1]), THRESHOLDS, noise_mv=0.0)
    with pytest.raises(ValueError):
        ser_log10(fixed_samples([0.0], [4]), THRESHOLDS)
    with pytest.raises(ValueError):
        Samples([1, 2], [0, 0], [0.5, 0.6], lambda offsets: None)
    with pytest.raises(ValueError):
        ser_log10(waveform_samples(lambda t: np.zeros(3)), THRESHOLDS)


# JITTER

def test_jitter_grid_is_a_unit_gaussian():
    offsets, log_weights = jitter_grid(10.0, 8.0)
    weights = np.exp(log_weights)
    assert offsets[0] == pytest.approx(-80.0) and offsets[-1] == pytest.approx(80.0)
    assert weights.sum() == pytest.approx(1.0)
    assert np.sum(weights * offsets ** 2) == pytest.approx(100.0, rel=1e-6)


@pytest.mark.parametrize("slope", [0.8, -0.8])
def test_jitter_on_a_straight_edge(slope):
    # On a straight waveform the jitter adds (slope * sigma_j)^2 to the noise variance exactly.
    shape = lambda t: 100.0 + slope * t  # noqa: E731
    rate = ser_log10(waveform_samples(shape), THRESHOLDS, noise_mv=3.0, jitter_ps=10.0)

    def expected(used_slope):
        sigma = np.hypot(3.0, used_slope * 10.0)
        return np.log10(norm.sf(60.0 / sigma) + norm.sf(100.0 / sigma))

    assert rate == pytest.approx(expected(slope), abs=0.01)
    assert abs(expected(2 * slope) - rate) > 1.0
    assert abs(expected(0.0) - rate) > 10.0


def test_jitter_on_a_curved_waveform():
    # The symbol sits 40 mV below its upper threshold at the sampling instant and rises as
    # 0.01 mV/ps^2 either side. Its slope at the centre is zero, so the linearised estimate sees
    # noise alone, while a 6.3 sigma timing excursion reaches the threshold.
    shape = lambda t: 120.0 + 0.01 * np.asarray(t) ** 2  # noqa: E731
    reach = np.sqrt(40.0 / 0.01)
    expected = np.log10(jittered_rate(shape, 160.0, 3.0, 10.0, split_ps=(-reach, reach)))
    rate = estimate(waveform_samples(shape), [-400.0, -300.0, 160.0], noise_mv=3.0, jitter_ps=10.0)
    assert rate.rate_log10 == pytest.approx(expected, abs=0.02)
    assert expected == pytest.approx(np.log10(2 * norm.sf(reach / 10.0)), abs=1.0)

    linearised = np.log10(norm.sf(40.0 / 3.0))
    assert linearised < expected - 20


def test_grid_widens_for_a_rare_excursion():
    # a 10 sigma excursion lies outside the first +-8 sigma grid
    shape = lambda t: 120.0 + 0.004 * np.asarray(t) ** 2  # noqa: E731
    expected = np.log10(jittered_rate(shape, 160.0, 3.0, 10.0, split_ps=(-100.0, 100.0)))
    rate = estimate(waveform_samples(shape), [-400.0, -300.0, 160.0], noise_mv=3.0, jitter_ps=10.0)
    assert rate.sigmas > 10.0
    assert rate.rate_log10 == pytest.approx(expected, abs=0.05)
    assert expected > -25


# OFFSETS

@pytest.mark.parametrize("mirror", [1.0, -1.0])
def test_harmful_offset_moves_toward_nearer_level(mirror):
    # both banks see every level, and level 1 sits nearer the middle threshold than level 2
    pattern = np.array([0, 1, 2, 3, 1, 0, 3, 2] * 2)
    levels = mirror * np.array([-240.0, -60.0, 100.0, 240.0])
    symbols = pattern if mirror > 0 else 3 - pattern
    samples = fixed_samples(levels[pattern], symbols, banks=np.arange(len(symbols)) % 2)
    thresholds = np.array([THRESHOLDS] * 2)
    offsets = harmful_offsets([samples], thresholds, 6.0, 10.0, 0.0)
    assert offsets[:, 1] == pytest.approx([-6.0 * mirror] * 2)
