import numpy as np
import pytest
from scipy.stats import norm

from ser import harmful_offsets, per_symbol, ser_log10


def test_noise_only_known_answer():
    # a level-1 symbol 80 mV from both its thresholds
    rate = ser_log10([-80.0], [0.0], [1], [-160.0, 0.0, 160.0], noise_mv=20.0, jitter_ps=10.0)
    assert rate == pytest.approx(np.log10(2 * norm.sf(4.0)), abs=1e-9)
    doubled = ser_log10([-80.0], [0.0], [1], [-160.0, 0.0, 160.0], noise_mv=40.0, jitter_ps=10.0)
    assert doubled == pytest.approx(np.log10(2 * norm.sf(2.0)), abs=1e-9)


def test_jitter_through_slope():
    # 1 mV/ps and 10 ps rms give 10 mV, added in quadrature to 3 mV
    sigma = np.hypot(3.0, 10.0)
    rate = ser_log10([100.0], [-1.0], [2], [-160.0, 0.0, 160.0], noise_mv=3.0, jitter_ps=10.0)
    expected = norm.sf(100.0 / sigma) + norm.sf(60.0 / sigma)
    assert rate == pytest.approx(np.log10(expected), abs=1e-9)


def test_outer_levels_cross_one_side_only():
    rate = ser_log10([200.0, -200.0], [0.0, 0.0], [3, 0], [-160.0, 0.0, 160.0], noise_mv=20.0, jitter_ps=0.0)
    assert rate == pytest.approx(np.log10(norm.sf(2.0)), abs=1e-9)


def test_very_low_rate_does_not_underflow():
    rate = ser_log10([-80.0], [0.0], [1], [-160.0, 0.0, 160.0], noise_mv=1.0, jitter_ps=0.0)
    assert rate == pytest.approx(np.log10(2.0) + norm.logsf(80.0) / np.log(10), abs=1e-6)
    assert rate < -1000


def test_wrong_symbol_lands_above_threshold():
    # a level-0 sample above the lowest threshold is an error more often than not
    assert ser_log10([-150.0], [0.0], [0], [-160.0, 0.0, 160.0], 3.0, 0.0) > np.log10(0.5)


def test_bad_thresholds_fail():
    with pytest.raises(ValueError):
        ser_log10([0.0], [0.0], [1], [0.0, -160.0, 160.0])
    with pytest.raises(ValueError):
        ser_log10([0.0], [0.0], [1], [-160.0, 0.0, 160.0], noise_mv=0.0, jitter_ps=0.0)


@pytest.mark.parametrize("mirror", [1.0, -1.0])
def test_harmful_offset_moves_toward_nearer_level(mirror):
    # both banks see every level, and level 1 sits nearer the middle threshold than level 2
    pattern = np.array([0, 1, 2, 3, 1, 0, 3, 2] * 2)
    levels = mirror * np.array([-240.0, -60.0, 100.0, 240.0])
    symbols = pattern if mirror > 0 else 3 - pattern
    voltages = levels[pattern]
    thresholds = np.array([[-160.0, 0.0, 160.0]] * 2)
    banks = np.arange(len(symbols)) % 2
    offsets = harmful_offsets(voltages, np.zeros(len(symbols)), symbols, thresholds, banks, 6.0, 10.0, 0.0)
    assert offsets[:, 1] == pytest.approx([-6.0 * mirror] * 2)
    assert per_symbol(thresholds + offsets, banks).shape == (len(symbols), 3)
