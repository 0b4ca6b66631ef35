import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import frontend_pulse  # noqa: E402
from test_frontend_residual import write_records  # noqa: E402

UI = frontend_pulse.UI
STEP = 25e6
FREQUENCY = STEP * np.arange(1, 1001)


def echoes(*terms):
    """Response made of delayed copies: (gain, delay in seconds) pairs.

    A Gaussian roll-off at 8 GHz keeps the cut at 25 GHz from ringing."""
    omega = 2 * np.pi * FREQUENCY
    rolloff = np.exp(-(FREQUENCY / 8e9) ** 2)
    return rolloff * sum(gain * np.exp(-1j * omega * delay) for gain, delay in terms)


def figures(response):
    return frontend_pulse.figures(FREQUENCY, response)


# KNOWN ANSWERS

def test_flat_response_gives_level_times_gain():
    result = figures(echoes((0.5, 2e-9)))
    assert result["outer_level_mv"] == pytest.approx(400.0, abs=2.0)
    assert abs(result["cursor_post1_mv"]) < 1.0
    assert result["residual_isi_pct"] < 1.0


def test_post_cursor_is_read_with_its_sign():
    result = figures(echoes((0.5, 2e-9), (-0.125, 2e-9 + UI)))
    assert result["outer_level_mv"] == pytest.approx(400.0, abs=2.0)
    assert result["cursor_post1_mv"] == pytest.approx(-100.0, abs=1.0)
    assert result["residual_isi_pct"] == pytest.approx(25.0, abs=0.5)


def test_pre_cursor_is_read_before_the_peak():
    result = figures(echoes((0.5, 2e-9), (0.1, 2e-9 - UI)))
    assert result["cursor_pre_mv"] == pytest.approx(80.0, abs=1.0)
    assert result["cursor_post1_mv"] == pytest.approx(0.0, abs=1.0)
    assert result["residual_isi_pct"] == pytest.approx(20.0, abs=0.5)


def test_main_cursor_is_the_larger_copy_in_either_order():
    early = figures(echoes((0.5, 2e-9), (0.3, 2e-9 + 2 * UI)))
    late = figures(echoes((0.3, 2e-9), (0.5, 2e-9 + 2 * UI)))
    assert early["outer_level_mv"] == pytest.approx(400.0, abs=2.0)
    assert late["outer_level_mv"] == pytest.approx(400.0, abs=2.0)
    assert early["cursor_post2_mv"] == pytest.approx(240.0, abs=1.0)
    assert late["cursor_post2_mv"] == pytest.approx(0.0, abs=1.0)
    assert early["residual_isi_pct"] == pytest.approx(60.0, abs=0.5)
    assert late["residual_isi_pct"] == pytest.approx(60.0, abs=0.5)


def test_inverted_response_fails():
    with pytest.raises(ValueError):
        figures(echoes((-0.5, 2e-9)))


def test_driver_pole_slows_the_edge():
    time, with_pad = frontend_pulse.pulse_response(FREQUENCY, echoes((1.0, 2e-9)))
    _, without_pad = frontend_pulse.pulse_response(FREQUENCY, echoes((1.0, 2e-9)), pad_farads=0.0)
    edge = np.argmin(np.abs(time - 2e-9))
    assert with_pad[edge] < without_pad[edge]
    assert with_pad.max() == pytest.approx(0.8, abs=0.01)


# FILES

def write_response(path, frequency, response, header=True):
    lines = [" frequency real(response) imag(response)"] if header else []
    lines += [f"{f:.10e} {h.real:.10e} {h.imag:.10e}" for f, h in zip(frequency, response)]
    path.write_text("\n".join(lines) + "\n")


def run_folder(tmp_path, frequency, response):
    """main on a run folder holding this response and a good residual record."""
    write_response(tmp_path / "frontend_response.txt", frequency, response)
    write_records(tmp_path)
    return frontend_pulse.main([str(tmp_path)])


def test_main_prints_figures(tmp_path, capsys):
    assert run_folder(tmp_path, FREQUENCY, echoes((0.5, 2e-9))) == 0
    output = capsys.readouterr().out
    assert "outer_level_mv = 400" in output


def test_missing_file_fails(tmp_path):
    write_records(tmp_path)
    assert frontend_pulse.main([str(tmp_path)]) != 0


def test_garbled_file_fails(tmp_path):
    write_records(tmp_path)
    path = tmp_path / "frontend_response.txt"
    write_response(path, FREQUENCY, echoes((0.5, 2e-9)))
    text = path.read_text().splitlines()
    text[50] = "2.5e9 nan-ish 0.1"
    path.write_text("\n".join(text) + "\n")
    assert frontend_pulse.main([str(tmp_path)]) != 0


def test_uneven_grid_fails(tmp_path):
    frequency = FREQUENCY.copy()
    frequency[10] += STEP / 3
    assert run_folder(tmp_path, frequency, echoes((0.5, 2e-9))) != 0


def test_short_file_fails(tmp_path):
    assert run_folder(tmp_path, FREQUENCY[:20], echoes((0.5, 2e-9))[:20]) != 0


def test_missing_column_fails(tmp_path):
    write_records(tmp_path)
    path = tmp_path / "frontend_response.txt"
    path.write_text("".join(f"{f:.6e} 0.5\n" for f in FREQUENCY))
    assert frontend_pulse.main([str(tmp_path)]) != 0


def test_channel_delay_does_not_bias_the_baseline():
    result = figures(echoes((0.5, 4.2e-9)))
    assert result["outer_level_mv"] == pytest.approx(400.0, abs=2.0)
    assert result["residual_isi_pct"] < 0.5
