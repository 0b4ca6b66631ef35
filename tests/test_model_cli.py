import io
import subprocess
import sys
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.stats import norm

import lane_model
from eye import DRIVER_LEVELS_MV
from model_inputs import write_dac, write_linear_ctle, write_pulse
from prbs import prbs7_symbols

SCRIPT = Path(__file__).resolve().parents[1] / "model" / "lane_model.py"


def parse(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def run(*args):
    """The command line in this process, which saves a Python start-up a call."""
    out, error = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(error):
        try:
            code = lane_model.main(list(map(str, args)))
        except SystemExit as stop:
            code = stop.code
    return code, parse(out.getvalue()), error.getvalue()


def test_command_runs_as_a_script(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "estimate", "--out", str(tmp_path), "--codes", "none"],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "no saved model inputs" in result.stderr and not result.stdout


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


def test_without_delays_both_banks_sample_at_the_centre(inputs, tmp_path):
    arguments = ["--pulse", inputs["pulse"], "--ctle", inputs["ctle"], "--dac", inputs["dac"]]
    code, figures, error = run(*arguments, "--symbols", 254, "--out", tmp_path)
    assert code == 0, error
    assert "phase_even_ps" not in figures and "phase_odd_ps" not in figures
    assert figures["sample_phase_even_ps"] == figures["sample_phase_odd_ps"] == pytest.approx(700.0)
    code, figures, _ = run(*arguments, "--symbols", 254, "--out", tmp_path, "--clock-ps", 520.0)
    assert code != 0 and not figures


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


def test_printed_thd_follows_the_alpha_used(inputs, tmp_path, monkeypatch, capsys):
    # Alpha set on the main cursor (160 mV) instead of the outer level (240 mV) is 2.25 times too
    # large, and the THD that the estimate prints must show it (-8.9 dB rather than -20 dB).
    import lane_model
    from compression import alpha_from_thd_db

    codes = tmp_path / "codes.txt"
    codes.write_text(CODES)
    assert lane_model.main([*map(str, common(inputs)), "--symbols", "254", "--out", str(tmp_path / "eye"),
                            "--thd-db", "-20"]) == 0
    arguments = ["estimate", "--out", str(tmp_path / "eye"), "--codes", str(codes)]
    capsys.readouterr()
    assert lane_model.main(arguments) == 0
    right = float(capsys.readouterr().out.split("thd_db = ")[1].split()[0])
    assert right == pytest.approx(-20.0, abs=1e-3)

    monkeypatch.setattr(lane_model, "alpha_from_thd_db",
                        lambda thd, amplitude: alpha_from_thd_db(thd, amplitude * 2.0 / 3.0))
    assert lane_model.main(arguments) == 0
    wrong = float(capsys.readouterr().out.split("thd_db = ")[1].split()[0])
    assert wrong == pytest.approx(-8.9, abs=0.1)


CODES = "dac_e0 32\ndac_e1 64\ndac_e2 96\ndac_o0 32\ndac_o1 64\ndac_o2 96\ndac_err 100\nlevel0 10.25\n"


def noise_rate(voltages, symbols, thresholds, noise_mv):
    """Mean chance of a wrong decision with noise alone, thresholds (symbol, 3)."""
    rate = 0.0
    for level, value, limits in zip(symbols, voltages, thresholds):
        if level < 3:
            rate += norm.sf((limits[level] - value) / noise_mv)
        if level > 0:
            rate += norm.sf((value - limits[level - 1]) / noise_mv)
    return rate / len(symbols)


def write_offsets(path, even, odd):
    names = ["e0", "e1", "e2", "o0", "o1", "o2"]
    path.write_text("".join(f"{name} {value}\n" for name, value in zip(names, [*even, *odd])))
    return path


def jittered_noise_rate(voltages, symbols, limits, noise_mv, jitter_ps, shift_ps=0.0):
    """As noise_rate with one set of thresholds, each sample scaled by the triangle 1 - |t + shift|/200 ps."""
    pairs, counts = np.unique(np.round(np.stack([symbols, voltages], axis=1), 6), axis=0, return_counts=True)
    rate = 0.0
    for (level, value), count in zip(pairs, counts):
        level = int(level)

        def wrong(t):
            sample = value * (1 - abs(t + shift_ps) / 200.0)
            chance = 0.0
            if level < 3:
                chance += norm.sf((limits[level] - sample) / noise_mv)
            if level > 0:
                chance += norm.sf((sample - limits[level - 1]) / noise_mv)
            return norm.pdf(t, scale=jitter_ps) * chance

        edges = (-200 - shift_ps, -shift_ps, 200 - shift_ps)
        rate += count * sum(quad(wrong, a, b, epsabs=0, epsrel=1e-9)[0] for a, b in zip(edges, edges[1:]))
    return rate / len(symbols)


def test_estimate_known_answer(inputs, tmp_path):
    # Thresholds -160, 0, 160 mV. Within 200 ps of the peak every sample of the two-tap pulse
    # shrinks as 1 - |t|/200 ps, so each symbol's jitter integral has a closed form to compare.
    # The estimate samples 15 ps either side of the placement at 700 ps, and the pulse is even
    # about it, so both sides give the same rate.
    (tmp_path / "codes.txt").write_text(CODES)
    code, _, error = run(*common(inputs), "--symbols", 254, "--out", tmp_path / "eye")
    assert code == 0, error
    code, figures, error = run("estimate", "--out", tmp_path / "eye", "--codes", tmp_path / "codes.txt",
                               "--noise-mv", 6.0, "--jitter-ps", 10.0)
    assert code == 0, error

    symbols = np.array(prbs7_symbols(127))
    levels = DRIVER_LEVELS_MV[symbols]
    voltages = 0.6 * levels + 0.15 * np.roll(levels, 1)
    thresholds = np.tile([-160.0, 0.0, 160.0], (127, 1))
    expected = jittered_noise_rate(voltages, symbols, thresholds[0], 6.0, 10.0, 15.0)
    assert figures["ser_prbs_log10"] == pytest.approx(np.log10(expected), abs=0.01)
    assert figures["ser_early_log10"] == pytest.approx(figures["ser_late_log10"], abs=0.01)
    assert abs(np.log10(noise_rate(0.925 * voltages, symbols, thresholds, 6.0)) - np.log10(expected)) > 0.05
    centred = jittered_noise_rate(voltages, symbols, thresholds[0], 6.0, 10.0)
    assert abs(np.log10(centred) - np.log10(expected)) > 0.3
    assert figures["placement_ps"] == pytest.approx(700.0) and figures["placement_allowance_ps"] == 15.0
    assert (figures["noise_mv"], figures["jitter_ps"], figures["offset_mv"]) == (6.0, 10.0, 0.0)

    # every pair of a symbol and its predecessor, equally likely
    pairs = np.array([(a, b) for a in range(4) for b in range(4)])
    pair_voltages = 0.6 * DRIVER_LEVELS_MV[pairs[:, 0]] + 0.15 * DRIVER_LEVELS_MV[pairs[:, 1]]
    expected = jittered_noise_rate(pair_voltages, pairs[:, 0], [-160.0, 0.0, 160.0], 6.0, 10.0, 15.0)
    assert figures["isi_cursors"] == 2 and figures["isi_residual_mv"] == 0.0
    assert figures["ser_patterns_log10"] == pytest.approx(np.log10(expected), abs=0.01)
    assert figures["ser_log10"] == max(figures["ser_prbs_log10"], figures["ser_patterns_log10"])

    # thresholds at +-150 mV, nearer the middle of the outer eyes at 0.925 of the peak
    centred = tmp_path / "centred.txt"
    centred.write_text(CODES.replace(" 32\n", " 34\n").replace(" 96\n", " 94\n"))
    code, base, error = run("estimate", *common(inputs), "--codes", centred, "--noise-mv", 3.0)
    assert code == 0, error
    code, worse, error = run("estimate", *common(inputs), "--codes", centred, "--noise-mv", 3.0, "--offset-mv", 6.0)
    assert code == 0, error
    assert worse["ser_log10"] > base["ser_log10"] + 0.3


@pytest.mark.parametrize("even, odd", [((0.0, 4.0, 0.0), (0.0, -12.0, 0.0)),
                                       ((0.0, -4.0, 0.0), (0.0, 12.0, 0.0))])
def test_odd_bank_offsets(inputs, tmp_path, even, odd):
    # With ckn the complement of ckp and a 10 ps longer odd clock path, the odd bank samples 10 ps
    # late, so swapped or ignored odd offsets give another rate. The estimate takes the worse of
    # both clocks 15 ps early (0.925 and 0.975 of the peak) and 15 ps late (0.925 and 0.875).
    codes = CODES.replace("dac_e0 32", "dac_e0 34").replace("dac_e2 96", "dac_e2 94")
    (tmp_path / "codes.txt").write_text(codes.replace("dac_o0 32", "dac_o0 35").replace("dac_o2 96", "dac_o2 93"))
    code, _, error = run(*common(inputs, 150.0, 160.0), "--symbols", 254, "--out", tmp_path / "eye",
                         "--clock-ps", 550.0)
    assert code == 0, error
    offsets = write_offsets(tmp_path / "offsets.txt", even, odd)
    code, figures, error = run("estimate", "--out", tmp_path / "eye", "--codes", tmp_path / "codes.txt",
                               "--noise-mv", 3.0, "--jitter-ps", 0.0, "--offsets", offsets)
    assert code == 0, error

    symbols = np.array(prbs7_symbols(254))
    levels = DRIVER_LEVELS_MV[symbols]
    is_even = (np.arange(254) % 2 == 0)[:, None]
    linear = 0.6 * levels + 0.15 * np.roll(levels, 1)

    def rate(thresholds):
        return max(np.log10(noise_rate(np.where(is_even[:, 0], 0.925, odd_scale) * linear, symbols, thresholds, 3.0))
                   for odd_scale in (0.975, 0.875))

    even_base = np.array([-150.0, 0.0, 150.0])
    odd_base = np.array([-145.0, 0.0, 145.0])
    thresholds = np.where(is_even, even_base + even, odd_base + odd)
    assert figures["ser_prbs_log10"] == pytest.approx(rate(thresholds), abs=1e-3)

    ignored = np.where(is_even, even_base + even, odd_base)
    swapped = np.where(is_even, even_base + odd, odd_base + even)
    for wrong in (ignored, swapped):
        assert abs(rate(wrong) - figures["ser_prbs_log10"]) > 0.03


def test_per_slicer_curves_and_trims(inputs, tmp_path):
    # seven curves that differ by a gain; the trims and offsets move each threshold as the harness does
    gains = np.array([1.0, 1.1, 0.9, 1.0, 1.0, 1.0, 1.0])
    rows = [f"{code} " + " ".join(f"{(code - 64) * 5.0 * gain:.3f}" for gain in gains) for code in range(128)]
    (tmp_path / "curves.txt").write_text("\n".join(rows) + "\n")
    trims = "".join(f"trim_{name} {trim}\n" for name, trim in zip(
        ["e0", "e1", "e2", "o0", "o1", "o2", "err"], [32, 36, 32, 32, 30, 32, 32]))
    (tmp_path / "codes.txt").write_text(CODES + trims)
    offsets = write_offsets(tmp_path / "offsets.txt", (0.0, -6.0, 0.0), (0.0, 3.0, 0.0))
    code, _, error = run(*common(inputs), "--symbols", 254, "--out", tmp_path / "eye")
    assert code == 0, error
    code, figures, error = run("estimate", "--out", tmp_path / "eye", "--codes", tmp_path / "codes.txt",
                               "--dac", tmp_path / "curves.txt", "--offsets", offsets, "--trim-step-mv", 1.5,
                               "--noise-mv", 6.0, "--jitter-ps", 0.0)
    assert code == 0, error

    # e1: -6 mV and 4 trim steps up; o1: +3 mV and 2 steps down; e2 at 0.9 of the shared curve.
    # Both sides of the placement sample at 0.925 of the peak.
    symbols = np.array(prbs7_symbols(254))
    levels = DRIVER_LEVELS_MV[symbols]
    voltages = 0.925 * (0.6 * levels + 0.15 * np.roll(levels, 1))
    even = np.array([-160.0, 0.0, 0.9 * 160.0])
    odd = np.array([-160.0, 0.0, 160.0])
    thresholds = np.where((np.arange(254) % 2 == 0)[:, None], even, odd)
    assert figures["ser_prbs_log10"] == pytest.approx(np.log10(noise_rate(voltages, symbols, thresholds, 6.0)),
                                                      abs=1e-3)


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
