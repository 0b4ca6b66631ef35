import numpy as np
import pytest

from compression import compress
from eye import (DRIVER_LEVELS_MV, Eye, eye_heights, model_eye, peak_distortion_eye,
                 peak_distortion_heights, symbol_voltages, waveform_eye)
from model_inputs import write_pulse
from prbs import prbs7_symbols
from pulse import read_pulse

PRBS = prbs7_symbols(127)


@pytest.fixture
def pulse(tmp_path):
    return read_pulse(write_pulse(tmp_path / "pulse.txt"))


# SUPERPOSITION

def test_superposition_uses_the_previous_symbol(pulse):
    values = symbol_voltages(pulse, PRBS, [700.0], 0.0)[0]
    levels = DRIVER_LEVELS_MV[PRBS]
    assert values == pytest.approx(0.6 * levels + 0.15 * np.roll(levels, 1), abs=1e-6)


def test_two_tap_eye(pulse):
    # spacing 0.6 * 266.7 = 160 mV less twice 0.15 * 400 mV of ISI
    eye = model_eye(pulse, PRBS, 0.0)
    assert eye.center_ps == pytest.approx(700.0)
    assert eye.best_heights_mv == pytest.approx([40.0, 40.0, 40.0], abs=1e-6)

    # every eye falls linearly to zero 200 ps either side of the centre
    assert eye.width_ui == pytest.approx(0.8, abs=0.005)


def test_two_tap_eye_compressed(pulse):
    alpha = 0.308 / 240.0 ** 2
    eye = model_eye(pulse, PRBS, alpha)
    at_centre = eye.heights_mv[eye.phases_ps == 700.0][0]
    upper = compress(180.0, alpha) - compress(140.0, alpha)
    middle = compress(20.0, alpha) - compress(-20.0, alpha)
    assert at_centre == pytest.approx([upper, middle, upper], abs=1e-6)
    assert eye.height_mv < 40.0 * 0.7


def test_peak_distortion_matches_prbs_for_two_taps(pulse):
    alpha = 0.308 / 240.0 ** 2
    heights = peak_distortion_heights(0.6, 0.15, alpha)
    assert heights[1] == pytest.approx(compress(20.0, alpha) - compress(-20.0, alpha))
    assert heights[2] == pytest.approx(compress(180.0, alpha) - compress(140.0, alpha))
    assert peak_distortion_eye(pulse, 0.0).height_mv == pytest.approx(40.0, abs=1e-6)


def test_budget_peak_distortion_at_thd_20():
    # outer level 220 mV, ISI 10 % of the main cursor, THD -20 dB
    main = 220.0 / 400.0
    heights = peak_distortion_heights(main, 0.1 * main, 0.308 / 220.0 ** 2)
    assert heights[2] == pytest.approx(58.8, abs=0.5)


# WORST EYE

def samples_for(levels_mv, symbols, phases=3):
    values = np.asarray(levels_mv)[symbols]
    return np.tile(values, (phases, 1)) * np.array([[0.5], [1.0], [0.5]])


@pytest.mark.parametrize("levels, worst", [
    ([-300.0, -100.0, 100.0, 260.0], 2),
    ([-260.0, -100.0, 100.0, 300.0], 0),
    ([-300.0, -90.0, 90.0, 300.0], 1),
])
def test_worst_eye_selection(levels, worst):
    symbols = np.array(PRBS)
    eye = Eye(np.array([0.0, 250.0, 500.0]), eye_heights(samples_for(levels, symbols), symbols), 500.0)
    assert eye.worst_eye == worst
    assert eye.height_mv == pytest.approx(min(np.diff(levels)))
    assert eye.center_ps == 250.0


def test_worst_eye_width_follows_that_eye():
    wide = [40.0, 45.0, 50.0, 35.0]
    narrow = [-2.0, 30.0, 20.0, -1.0]
    tall = [60.0, 70.0, 65.0, 55.0]
    for columns, worst in (((wide, narrow, tall), 1), ((narrow, wide, tall), 0), ((tall, wide, narrow), 2)):
        eye = Eye(np.arange(4.0), np.array(columns).T, 4.0)
        assert eye.worst_eye == worst
        assert eye.height_mv == 30.0
        assert eye.width_ui == 0.5


def test_missing_level_fails():
    with pytest.raises(ValueError):
        eye_heights(np.zeros((2, 4)), [0, 1, 1, 3])


# TRANSISTOR WAVEFORM

def half_sine_waveform(symbols, first_ps, latency_ps, disturbance_mv, seed=7):
    """Return-to-zero half-sine symbols of levels +-300, +-100 mV, each shifted by +-disturbance."""
    rng = np.random.default_rng(seed)
    signs = rng.choice([-1.0, 1.0], len(symbols))
    levels = np.array([-300.0, -100.0, 100.0, 300.0])[symbols]
    time_ps = np.arange(0.0, first_ps + latency_ps + 500.0 * (len(symbols) + 2), 2.0)
    slot = np.floor((time_ps - first_ps - latency_ps) / 500.0).astype(int)
    inside = (slot >= 0) & (slot < len(symbols))
    slot = np.clip(slot, 0, len(symbols) - 1)
    tau = time_ps - first_ps - latency_ps - 500.0 * slot
    v_mv = np.where(inside, levels[slot] * np.sin(np.pi * tau / 500.0) + disturbance_mv * signs[slot], 0.0)
    return time_ps * 1e-12, v_mv


def test_sine_waveform_eye_width():
    symbols = np.array(prbs7_symbols(300))
    time_s, v_mv = half_sine_waveform(symbols, 2000.0, 730.0, 50.0)
    eye = waveform_eye(time_s, v_mv, symbols, 2000.0, 500.0, skip=10)

    # open where 200 sin(pi t / UI) > 2 * 50 mV, i.e. from UI/6 to 5 UI/6
    assert eye.width_ui == pytest.approx(2.0 / 3.0, abs=0.01)
    assert eye.height_mv == pytest.approx(100.0, abs=0.1)
    assert eye.center_ps == pytest.approx(730.0 + 250.0, abs=3.0)


def test_waveform_alignment_follows_latency():
    symbols = np.array(prbs7_symbols(200))
    for latency in (310.0, 1460.0):
        time_s, v_mv = half_sine_waveform(symbols, 1000.0, latency, 0.0)
        eye = waveform_eye(time_s, v_mv, symbols, 1000.0, 500.0, skip=4)
        assert eye.center_ps == pytest.approx(latency + 250.0, abs=3.0)
        assert eye.height_mv == pytest.approx(200.0, abs=0.1)


def test_waveform_in_volts_or_wrong_symbols_fails():
    symbols = np.array(prbs7_symbols(200))
    time_s, v_mv = half_sine_waveform(symbols, 1000.0, 400.0, 0.0)
    with pytest.raises(ValueError):
        waveform_eye(time_s, v_mv / 1000.0, symbols, 1000.0, 500.0)
    with pytest.raises(ValueError):
        waveform_eye(time_s * 1e12, v_mv, symbols, 1000.0, 500.0)
    with pytest.raises(ValueError):
        waveform_eye(time_s, v_mv, symbols[:20], 1000.0, 500.0)


def test_waveform_and_model_agree_on_one_pulse(pulse):
    first_ps = 1000.0
    symbols = np.array(prbs7_symbols(300))
    time_ps = np.arange(0.0, first_ps + 500.0 * 302, 1.0)
    v_mv = np.zeros_like(time_ps)
    for k, level in enumerate(DRIVER_LEVELS_MV[symbols]):
        v_mv += level * pulse.at(time_ps - first_ps - 500.0 * k)

    measured = waveform_eye(time_ps * 1e-12, v_mv, symbols, first_ps, 500.0, skip=8)
    model = model_eye(pulse, PRBS, 0.0)
    assert measured.height_mv == pytest.approx(model.height_mv, abs=0.01)
    assert measured.width_ui == pytest.approx(model.width_ui, abs=0.005)
    assert measured.center_ps == pytest.approx(model.center_ps, abs=1.0)


# HALF-HEIGHT CENTRE

def flat_topped_eye(dip_fraction, dip_ps):
    """Trapezoidal eye, 160 mV flat over 300 to 500 ps, with a 50 ps wide dip at dip_ps."""
    phases = np.arange(200.0, 700.0, 1.0)
    heights = np.interp(phases, [200.0, 300.0, 500.0, 600.0], [-100.0, 160.0, 160.0, -100.0])
    dip = dip_fraction * 160.0 * np.clip(1 - np.abs(phases - dip_ps) / 25.0, 0.0, None)
    column = heights - dip
    return Eye(phases, np.column_stack([column + 20.0, column, column + 10.0]), 500.0)


def test_half_height_centre_ignores_a_dip_at_the_sampling_phase():
    placed = 400.0
    eye = flat_topped_eye(0.06, placed)
    assert eye.half_height_center_ps - placed == pytest.approx(0.0, abs=0.01)
    assert eye.center_ps != placed


def test_half_height_centre_follows_an_asymmetric_eye():
    phases = np.arange(0.0, 500.0, 1.0)
    heights = np.interp(phases, [0.0, 100.0, 300.0, 400.0], [-50.0, 100.0, 100.0, -50.0])
    eye = Eye(phases, np.column_stack([heights, heights, heights]), 500.0)
    # half height is 50 mV: crossings at 66.7 and 333.3 ps
    assert eye.half_height_center_ps == pytest.approx(200.0, abs=0.01)


def test_half_height_centre_needs_an_open_eye():
    phases = np.arange(0.0, 500.0, 1.0)
    closed = np.full((len(phases), 3), -5.0)
    with pytest.raises(ValueError):
        Eye(phases, closed, 500.0).half_height_center_ps
