import numpy as np
import pytest

from model_inputs import T0_PS, two_tap_response, write_pulse
from pulse import cursors, make_pulse, read_pulse


def test_baseline_removed_and_normalised(tmp_path):
    pulse = read_pulse(write_pulse(tmp_path / "pulse.txt", amplitude_mv=266.7, baseline_mv=3.0))
    assert pulse.baseline_mv == pytest.approx(3.0)
    assert pulse.at(700.0) == pytest.approx(0.6, abs=1e-6)
    assert pulse.peak_ps() == pytest.approx(700.0)


def test_cursors_at_phase(tmp_path):
    pulse = read_pulse(write_pulse(tmp_path / "pulse.txt"))
    index, values = cursors(pulse, 700.0)
    expected = {0: 0.6, 1: 0.15}
    for k, value in zip(index, values):
        assert value == pytest.approx(expected.get(k, 0.0), abs=1e-6), k

    # 100 ps late, both taps fall by half of their triangle
    index, values = cursors(pulse, 800.0)
    assert values[index == 0][0] == pytest.approx(0.3, abs=1e-6)
    assert values[index == 1][0] == pytest.approx(0.075, abs=1e-6)
    assert values[index == -1][0] == pytest.approx(0.0, abs=1e-6)


def test_negative_amplitude_keeps_polarity(tmp_path):
    pulse = read_pulse(write_pulse(tmp_path / "pulse.txt", amplitude_mv=-133.3))
    assert pulse.at(700.0) == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("change", [
    dict(scale=1e-3),           # volts
    dict(time_scale=1.0),       # ps
    dict(header=False),
    dict(amplitude_mv=0.0),
])
def test_garbled_pulse_fails(tmp_path, change):
    with pytest.raises(ValueError):
        read_pulse(write_pulse(tmp_path / "pulse.txt", **change))


def test_missing_or_broken_pulse_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_pulse(tmp_path / "none.txt")
    broken = write_pulse(tmp_path / "pulse.txt")
    broken.write_text(broken.read_text() + "1e-9 abc\n")
    with pytest.raises(ValueError):
        read_pulse(broken)


def test_truncated_record_fails():
    time_ps = np.arange(0.0, T0_PS + 2400.0, 2.0)
    v_mv = 100 * two_tap_response(time_ps - T0_PS, center_ps=2000.0)
    with pytest.raises(ValueError, match="settled"):
        make_pulse(time_ps, v_mv, 100.0, 500.0, T0_PS)
