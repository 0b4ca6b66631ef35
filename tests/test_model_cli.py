import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from eye import DRIVER_LEVELS_MV
from model_inputs import write_dac, write_linear_ctle, write_pulse
from prbs import prbs7_symbols

SCRIPT = Path(__file__).resolve().parents[1] / "model" / "lane_model.py"


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


@pytest.fixture
def inputs(tmp_path):
    return dict(pulse=write_pulse(tmp_path / "pulse.txt"),
                ctle=write_linear_ctle(tmp_path / "ctle.txt"),
                dac=write_dac(tmp_path / "dac.txt"))


def common(inputs, delay_even=180.0, delay_odd=180.0):
    return ["--pulse", inputs["pulse"], "--ctle", inputs["ctle"], "--dac", inputs["dac"],
            "--delay-even", delay_even, "--delay-odd", delay_odd]


def test_eye_figures_and_stream(inputs, tmp_path):
    code, figures, error = run(*common(inputs), "--symbols", 254, "--out", tmp_path / "out")
    assert code == 0, error
    assert figures["model_eye_height_mv"] == pytest.approx(40.0, abs=1e-3)
    assert figures["pd_eye_height_mv"] == pytest.approx(40.0, abs=1e-3)
    assert figures["model_eye_width_ui"] == pytest.approx(0.8, abs=0.005)
    assert figures["eye_center_ps"] == pytest.approx(700.0)
    assert figures["phase_even_ps"] == pytest.approx(520.0)
    assert figures["sample_phase_odd_ps"] == pytest.approx(700.0)
    assert figures["outer_level_mv"] == pytest.approx(240.0, abs=1e-3)
    assert figures["main_cursor_mv"] == pytest.approx(0.6 * 266.7, abs=1e-3)
    assert abs(figures["alpha"]) < 1e-12

    # upper eye from 140 to 180 mV, lower eye its mirror, on a 5 mV DAC step about code 64
    assert figures["eye_mid_e2_mv"] == pytest.approx(160.0, abs=1e-3)
    assert figures["eye_mid_o0_mv"] == pytest.approx(-160.0, abs=1e-3)
    assert figures["eye_mid_e1_mv"] == pytest.approx(0.0, abs=1e-3)
    assert (figures["eye_mid_e2_code"], figures["eye_mid_o0_code"]) == (96, 32)
    assert 0 < figures["margin_mv"] <= 20.0

    # one post-cursor of 0.15, never a pre-cursor
    symbols = np.array(prbs7_symbols(254))
    levels = DRIVER_LEVELS_MV[symbols]
    expected = 0.6 * levels + 0.15 * np.roll(levels, 1)
    expected[0] = 0.6 * levels[0] + 0.15 * levels[126]
    stream = np.loadtxt(tmp_path / "out" / "stream.txt")
    assert stream == pytest.approx(expected, abs=2e-3)


def test_each_clock_leads_the_centre_by_its_own_delay(inputs, tmp_path):
    code, figures, error = run(*common(inputs, 130.0, 230.0), "--symbols", 254, "--out", tmp_path)
    assert code == 0, error
    assert figures["phase_even_ps"] == pytest.approx(570.0)
    assert figures["phase_odd_ps"] == pytest.approx(470.0)
    assert figures["sample_phase_even_ps"] == figures["sample_phase_odd_ps"] == pytest.approx(700.0)


def test_complementary_clock_samples_odd_bank_late(inputs, tmp_path):
    # with ckn the complement of ckp, a 100 ps longer odd path samples the odd symbols 100 ps after the even
    code, figures, error = run(*common(inputs, 130.0, 230.0), "--symbols", 254, "--out", tmp_path,
                               "--clock-ps", 520.0)
    assert code == 0, error
    assert figures["clock_phase_ps"] == pytest.approx(520.0)
    assert figures["sample_phase_even_ps"] == pytest.approx(650.0)
    assert figures["sample_phase_odd_ps"] == pytest.approx(750.0)
    levels = DRIVER_LEVELS_MV[np.array(prbs7_symbols(254))]
    stream = np.loadtxt(tmp_path / "stream.txt")
    assert stream[1] == pytest.approx(0.75 * (0.6 * levels[1] + 0.15 * levels[0]), abs=2e-3)
    assert stream[2] == pytest.approx(0.75 * (0.6 * levels[2] + 0.15 * levels[1]), abs=2e-3)


def test_thd_sets_alpha(inputs, tmp_path):
    code, figures, error = run(*common(inputs), "--symbols", 254, "--out", tmp_path, "--thd-db", -20)
    assert code == 0, error
    assert figures["thd_db"] == pytest.approx(-20.0, abs=1e-3)
    assert figures["alpha"] * 240.0 ** 2 == pytest.approx(0.3077, abs=1e-3)
    assert figures["model_eye_height_mv"] < 30.0


@pytest.mark.parametrize("offsets", [None, (0.0, 10.0, 0.0, 0.0, 10.0, 0.0), (-10.0, 0.0, 0.0, -10.0, 0.0, 0.0)])
def test_estimate_known_answer(inputs, tmp_path, offsets):
    # thresholds -140, 0, 140 mV; the two-tap pulse has zero slope at its peak, so only noise counts
    (tmp_path / "codes.txt").write_text(
        "dac_e0 36\ndac_e1 64\ndac_e2 92\ndac_o0 36\ndac_o1 64\ndac_o2 92\ndac_err 100\nlevel0 10.25\n")
    code, _, error = run(*common(inputs), "--symbols", 254, "--out", tmp_path / "eye")
    assert code == 0, error
    extra = [] if offsets is None else ["--offsets-mv", *offsets]
    code, figures, error = run("estimate", "--out", tmp_path / "eye", "--codes", tmp_path / "codes.txt",
                               "--noise-mv", 15.0, "--jitter-ps", 10.0, *extra)
    assert code == 0, error

    levels = DRIVER_LEVELS_MV[np.array(prbs7_symbols(127))]
    symbols = np.array(prbs7_symbols(127))
    voltages = 0.6 * levels + 0.15 * np.roll(levels, 1)
    thresholds = np.array([-140.0, 0.0, 140.0]) + (0.0 if offsets is None else np.array(offsets[:3]))
    rate = 0.0
    for level, value in zip(symbols, voltages):
        if level < 3:
            rate += norm.sf((thresholds[level] - value) / 15.0)
        if level > 0:
            rate += norm.sf((value - thresholds[level - 1]) / 15.0)
    assert figures["ser_log10"] == pytest.approx(np.log10(rate / 127), abs=1e-3)

    code, worse, error = run("estimate", *common(inputs), "--codes", tmp_path / "codes.txt",
                             "--noise-mv", 15.0, "--offset-mv", 6.0)
    assert code == 0, error
    assert worse["ser_log10"] > figures["ser_log10"]


@pytest.mark.parametrize("damage", ["missing_pulse", "pulse_in_volts", "short_dac", "codes_missing"])
def test_bad_inputs_fail(inputs, tmp_path, damage):
    codes = tmp_path / "codes.txt"
    codes.write_text("dac_e0 36\ndac_e1 64\ndac_e2 92\ndac_o0 36\ndac_o1 64\ndac_o2 92\n")
    if damage == "missing_pulse":
        inputs["pulse"] = tmp_path / "none.txt"
    elif damage == "pulse_in_volts":
        write_pulse(inputs["pulse"], scale=1e-3)
    elif damage == "short_dac":
        write_dac(inputs["dac"], count=127)
    else:
        codes.write_text("dac_e0 36\ndac_e1 64\n")
    code, figures, _ = run("estimate", *common(inputs), "--codes", codes)
    assert code != 0 and "ser_log10" not in figures
    code, figures, _ = run("estimate", "--out", tmp_path / "no_eye_run", "--codes", codes)
    assert code != 0 and "ser_log10" not in figures
    if damage != "codes_missing":
        code, figures, _ = run(*common(inputs), "--symbols", 254, "--out", tmp_path)
        assert code != 0 and not figures
