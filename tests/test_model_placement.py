import io
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

import lane_model
from compression import thd_db
from eye import DRIVER_LEVELS_MV
from model_inputs import T0_PS, UI_PS, write_dac, write_linear_ctle, write_pulse
from prbs import prbs7_symbols

CORNERS = Path(__file__).resolve().parent / "cases" / "corners"
CODES = "dac_e0 32\ndac_e1 64\ndac_e2 96\ndac_o0 32\ndac_o1 64\ndac_o2 96\ndac_err 100\nlevel3 240.0\n"


def run(*args):
    out, error = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(error):
        code = lane_model.main(list(map(str, args)))
    figures = {}
    for line in out.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, error.getvalue()


def trapezoid(tau_ps, center_ps):
    """1 over 200 ps about center_ps, falling to 0 over 100 ps either side."""
    return np.clip((200.0 - np.abs(tau_ps - center_ps)) / 100.0, 0.0, 1.0)


def write_dipped_pulse(path, depth=0.06, dip_ps=720.0, amplitude_mv=266.7):
    """Two-tap pulse with flat-topped cursors (0.6 at 700 ps, 0.15 one UI later) and a 50 ps wide
    notch of depth times the main cursor at dip_ps, as the slicers' sampling dip leaves it."""
    tau_ps = np.arange(0.0, 6000.0, 2.0) - T0_PS
    response = 0.6 * trapezoid(tau_ps, 700.0) + 0.15 * trapezoid(tau_ps, 700.0 + UI_PS)
    response -= depth * 0.6 * np.clip(1 - np.abs(tau_ps - dip_ps) / 25.0, 0.0, None)
    lines = [f"# amplitude_mv {amplitude_mv}", f"# ui_ps {UI_PS}", f"# t0_ps {T0_PS}"]
    lines += [f"{(t + T0_PS) * 1e-12:.6e} {amplitude_mv * v:.6f}" for t, v in zip(tau_ps, response)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def inputs(tmp_path):
    return dict(pulse=write_pulse(tmp_path / "pulse.txt"),
                ctle=write_linear_ctle(tmp_path / "ctle.txt"),
                dac=write_dac(tmp_path / "dac.txt"))


def eye_arguments(inputs, *extra):
    return ["--pulse", inputs["pulse"], "--ctle", inputs["ctle"], "--dac", inputs["dac"], "--symbols", 254, *extra]


def mean_outer_sample(scale=1.0):
    """Mean level-3 sample of the two-tap pulse over one PRBS7 period, ahead of the cubic."""
    levels = DRIVER_LEVELS_MV[np.array(prbs7_symbols(127))]
    linear = scale * (0.6 * levels + 0.15 * np.roll(levels, 1))
    return linear[levels == levels.max()].mean()


# PLACEMENT

def test_placement_ignores_the_sampling_dip(inputs, tmp_path):
    # The notch at 720 ps moves the best phase to the start of the eye top at 600 ps, so the one-UI
    # window about it ends at the right half-height crossing (850 ps). The eye is even about 700 ps
    # outside the notch, and the notch does not reach half its height, so the placement is 700 ps.
    inputs["pulse"] = write_dipped_pulse(tmp_path / "dipped.txt")
    code, figures, error = run(*eye_arguments(inputs, "--out", tmp_path / "first"))
    assert code == 0, error
    assert figures["eye_center_ps"] == pytest.approx(700.0, abs=0.1)
    assert figures["best_phase_ps"] == pytest.approx(600.0, abs=1.0)
    assert figures["sample_phase_even_ps"] == figures["sample_phase_odd_ps"] == figures["eye_center_ps"]

    # at 700 ps the notch takes 20 % of its depth off the main cursor alone
    main = 0.6 * (1 - 0.06 * 0.2)
    assert figures["model_eye_height_placed_mv"] == pytest.approx(main * 800 / 3 - 0.15 * 800, abs=0.01)
    assert figures["model_eye_height_placed_mv"] < figures["model_eye_height_mv"] - 1.0

    code, again, error = run(*eye_arguments(inputs, "--out", tmp_path / "second"))
    assert code == 0, error
    assert again["eye_center_ps"] == figures["eye_center_ps"]
    assert (tmp_path / "first" / "stream.txt").read_text() == (tmp_path / "second" / "stream.txt").read_text()


def test_thd_case_samples_at_the_given_placement(inputs, tmp_path):
    # 20 ps early the two-tap pulse is at 0.9 of its peak, so alpha is set on 0.9 of the level at
    # the peak and the estimate, which samples there too, prints THD -20 dB
    code, figures, error = run(*eye_arguments(inputs, "--out", tmp_path / "eye", "--thd-db", -20, "--place-ps", 680))
    assert code == 0, error
    assert figures["eye_center_ps"] == figures["sample_phase_even_ps"] == 680.0
    level = mean_outer_sample(0.9)
    assert figures["sampled_outer_level_mv"] == pytest.approx(level, abs=1e-3)
    assert figures["alpha"] * level ** 2 == pytest.approx(0.3077, abs=1e-4)
    assert figures["outer_level_mv"] == pytest.approx(0.9 * 240.0, abs=1e-3)

    (tmp_path / "codes.txt").write_text(CODES)
    code, estimate, error = run("estimate", "--out", tmp_path / "eye", "--codes", tmp_path / "codes.txt")
    assert code == 0, error
    assert estimate["placement_ps"] == 680.0
    assert estimate["thd_db"] == pytest.approx(-20.0, abs=1e-6)

    # without a placement a THD case finds the intrinsic one
    code, own, error = run(*eye_arguments(inputs, "--out", tmp_path / "own", "--thd-db", -20))
    assert code == 0, error
    assert own["eye_center_ps"] == 700.0
    assert own["alpha"] * mean_outer_sample() ** 2 == pytest.approx(0.3077, abs=1e-4)


def test_thd_is_taken_at_the_estimate_level(inputs, tmp_path):
    # An alpha set for a 400 mV sine, where the samples give about 240 mV, prints about -30 dB.
    lane = lane_model.build(lane_model.parser_for("eye").parse_args(
        [str(value) for value in eye_arguments(inputs, "--out", tmp_path)]))
    level = lane_model.estimated_outer_level_mv(lane)
    assert level == pytest.approx(mean_outer_sample(), abs=1e-6)
    strong = lane_model.replace(lane, alpha=0.3077 / 400.0 ** 2)
    printed = thd_db(strong.alpha, lane_model.estimated_outer_level_mv(strong))
    assert printed == pytest.approx(thd_db(0.3077 * (level / 400.0) ** 2, 1.0), abs=1e-9)
    assert -32.0 < printed < -28.0


# ESTIMATE OVER A THD SWEEP

def sweep(folder, tmp_path, thds):
    arguments = ["--pulse", folder / "pulse.txt", "--ctle", folder / "ctle_dc.txt", "--dac", folder / "dac_curve.txt",
                 "--symbols", 254, "--out", tmp_path]
    parser = lane_model.parser_for("eye")
    intrinsic = lane_model.build(parser.parse_args([str(value) for value in arguments]))
    rates = []
    for thd in thds:
        lane = lane_model.build(parser.parse_args(
            [str(value) for value in [*arguments, "--thd-db", thd, "--place-ps", intrinsic.placement_ps]]))
        assert lane.placement_ps == intrinsic.placement_ps
        sides = lane_model.placed_estimate(lane, lane_model.midway(lane), 3.0, 10.0)
        rates.append(max(side.rate_log10 for side in sides))
    return np.array(rates)


def test_estimate_rises_with_thd_on_the_two_tap_pulse(inputs, tmp_path):
    for name in ("pulse", "ctle", "dac"):
        inputs[name].rename(tmp_path / {"pulse": "pulse.txt", "ctle": "ctle_dc.txt", "dac": "dac_curve.txt"}[name])
    rates = sweep(tmp_path, tmp_path / "out", np.arange(-25.0, -11.5, 1.0))
    assert np.all(np.diff(rates) > 0), rates


def test_estimate_rises_with_thd_at_the_slow_corner(tmp_path):
    # thresholds midway between the tracked levels, unrounded, so the DAC step does not enter
    rates = sweep(CORNERS / "slow", tmp_path, [-25.0, -22.0, -20.0, -18.0, -15.0, -12.0])
    assert np.all(np.diff(rates) > 0), rates


# EVENLY SPACED THRESHOLDS

def test_even_thresholds_from_the_tracked_outer_level(inputs, tmp_path):
    # Codes at -160, 0, +160 mV, while the tracked outer level of 210 mV puts the even thresholds at
    # +-140 mV; both are estimated at 0.925 of the peak (15 ps either side of 700 ps) with noise alone.
    code, _, error = run(*eye_arguments(inputs, "--out", tmp_path / "eye"))
    assert code == 0, error
    codes = tmp_path / "codes.txt"
    codes.write_text(CODES.replace("level3 240.0", "level3 210.0"))
    common = ["estimate", "--out", tmp_path / "eye", "--codes", codes, "--noise-mv", 6.0, "--jitter-ps", 0.0]
    code, tracked, error = run(*common)
    assert code == 0, error
    code, even, error = run(*common, "--even-thresholds")
    assert code == 0, error

    symbols = np.array(prbs7_symbols(254))
    levels = DRIVER_LEVELS_MV[symbols]
    voltages = 0.925 * (0.6 * levels + 0.15 * np.roll(levels, 1))

    def rate(limit):
        thresholds = np.array([-limit, 0.0, limit])
        chance = np.zeros(len(symbols))
        upper = symbols < 3
        chance[upper] += norm.sf((thresholds[symbols[upper]] - voltages[upper]) / 6.0)
        lower = symbols > 0
        chance[lower] += norm.sf((voltages[lower] - thresholds[symbols[lower] - 1]) / 6.0)
        return np.log10(chance.mean())

    assert tracked["ser_prbs_log10"] == pytest.approx(rate(160.0), abs=1e-3)
    assert even["ser_prbs_log10"] == pytest.approx(rate(140.0), abs=1e-3)


def test_even_thresholds_need_the_tracked_level(inputs, tmp_path):
    code, _, error = run(*eye_arguments(inputs, "--out", tmp_path / "eye"))
    assert code == 0, error
    codes = tmp_path / "codes.txt"
    for text in (CODES.replace("level3 240.0\n", ""), CODES.replace("240.0", "abc"), CODES.replace("240.0", "-5")):
        codes.write_text(text)
        code, figures, _ = run("estimate", "--out", tmp_path / "eye", "--codes", codes, "--even-thresholds")
        assert code != 0 and not figures
