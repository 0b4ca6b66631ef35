import numpy as np
import pytest

from compression import (alpha_a2_from_thd_db, alpha_from_thd_db, compress, fit_cubic, read_transfer,
                         thd_db, thd_ratio)
from model_inputs import write_linear_ctle


def test_thd_mapping_values():
    assert alpha_a2_from_thd_db(-20.0) == pytest.approx(0.308, abs=5e-4)

    # The exact value at -25 dB is 0.19247, which rounds to 0.192, so the quoted 0.193 is
    # held to one unit of its last digit and the exact figure to four digits.
    assert alpha_a2_from_thd_db(-25.0) == pytest.approx(0.193, abs=1e-3)
    assert alpha_a2_from_thd_db(-25.0) == pytest.approx(0.19247, abs=1e-5)
    assert thd_db(0.308 / 220.0 ** 2, 220.0) == pytest.approx(-20.0, abs=0.02)
    assert alpha_from_thd_db(-20.0, 220.0) * 220.0 ** 2 == pytest.approx(0.308, abs=5e-4)


def test_thd_mapping_round_trip():
    for thd in (-40.0, -25.0, -20.0, -15.0):
        assert thd_db(alpha_from_thd_db(thd, 300.0), 300.0) == pytest.approx(thd, abs=1e-9)


def test_thd_formula_against_spectrum():
    amplitude = 220.0
    alpha = 0.308 / amplitude ** 2
    phase = 2 * np.pi * np.arange(4096) / 4096
    spectrum = np.abs(np.fft.rfft(compress(amplitude * np.sin(phase), alpha)))
    assert spectrum[3] / spectrum[1] == pytest.approx(thd_ratio(0.308), rel=1e-9)


def test_bad_thd_fails():
    with pytest.raises(ValueError):
        alpha_a2_from_thd_db(3.0)
    with pytest.raises(ValueError):
        thd_ratio(1.5)


def test_fit_refers_alpha_to_output(tmp_path):
    vin, vout = read_transfer(write_linear_ctle(tmp_path / "ctle.txt", gain=0.8, alpha_in=2e-6))
    fit = fit_cubic(vin, vout + 4.0)
    assert fit.gain == pytest.approx(0.8, rel=1e-9)
    assert fit.alpha_in == pytest.approx(2e-6, rel=1e-6)
    assert fit.alpha == pytest.approx(2e-6 / 0.64, rel=1e-6)
    assert fit.offset_mv == pytest.approx(4.0, abs=1e-6)


def test_transfer_in_volts_fails(tmp_path):
    path = tmp_path / "ctle.txt"
    vin = np.linspace(-0.5, 0.5, 21)
    path.write_text("".join(f"{a} {0.8 * a}\n" for a in vin))
    with pytest.raises(ValueError):
        read_transfer(path)
    with pytest.raises(FileNotFoundError):
        read_transfer(tmp_path / "none.txt")
