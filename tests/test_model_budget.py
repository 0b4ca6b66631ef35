import numpy as np
import pytest

from budget import APERTURE_PS, PLACEMENT_PS, RESIDUAL_OFFSET_MV, budget_figures, make_budget
from compression import compress
from model_inputs import triangle, write_pulse
from pulse import make_pulse, read_pulse

NOISE_AT_1E6 = 4.7534243   # one-sided Gaussian tail of 1e-6, in sigma


@pytest.fixture
def pulse(tmp_path):
    return read_pulse(write_pulse(tmp_path / "pulse.txt"))


def test_two_tap_budget(pulse):
    # main cursor 0.6 and one post-cursor 0.15 per mV: levels +-80 and +-240 mV, each spread by +-60 mV
    budget = make_budget(pulse, 0.0, 700.0, [-240.0, -80.0, 80.0, 240.0], 3.0, 10.0)
    figures = budget_figures(budget)
    assert figures["residual_isi_pct"] == pytest.approx(25.0, abs=1e-3)
    assert [figures[f"budget_level{k}_mv"] for k in range(4)] == pytest.approx([-240.0, -80.0, 80.0, 240.0], abs=1e-3)
    assert [figures[f"budget_pd_eye{k}_mv"] for k in range(3)] == pytest.approx([40.0, 40.0, 40.0], abs=1e-3)
    assert figures["budget_eye2_lower_edge_mv"] == pytest.approx(20.0, abs=1e-3)
    assert figures["budget_eye2_upper_edge_mv"] == pytest.approx(20.0, abs=1e-3)
    assert figures["budget_noise_mv"] == pytest.approx(3.0 * NOISE_AT_1E6, abs=1e-4)
    assert figures["budget_eye1_upper_left_mv"] == pytest.approx(20.0 - RESIDUAL_OFFSET_MV - 3.0 * NOISE_AT_1E6,
                                                                 abs=1e-3)

    # every eye closes 200 ps either side of the centre
    assert figures["budget_width_ps"] == pytest.approx(400.0, abs=3.0)
    assert figures["budget_jitter_ps"] == pytest.approx(2 * 10.0 * NOISE_AT_1E6, abs=1e-3)
    assert figures["budget_timing_left_ps"] == pytest.approx(
        figures["budget_width_ps"] - 2 * 10.0 * NOISE_AT_1E6 - APERTURE_PS - PLACEMENT_PS, abs=1e-6)


@pytest.mark.parametrize("shift", [10.0, -10.0])
def test_sides_follow_the_threshold(pulse, shift):
    # a tracked level 3 moved by 20 mV moves the upper threshold by 10 mV toward one edge
    budget = make_budget(pulse, 0.0, 700.0, [-240.0, -80.0, 80.0, 240.0 + 2 * shift], 3.0, 10.0)
    figures = budget_figures(budget)
    assert figures["budget_eye2_lower_edge_mv"] == pytest.approx(20.0 + shift, abs=1e-3)
    assert figures["budget_eye2_upper_edge_mv"] == pytest.approx(20.0 - shift, abs=1e-3)
    assert figures["budget_left_mv"] == pytest.approx(10.0 - RESIDUAL_OFFSET_MV - 3.0 * NOISE_AT_1E6, abs=1e-3)


def test_budget_of_the_plan_at_thd_20():
    # outer level 220 mV and ISI at 10 % of the main cursor, as in the plan's slow-corner column
    tau = np.arange(0.0, 6000.0, 2.0)
    main = 220.0 / 400.0
    response = main * triangle(tau, 700.0, 200.0) + 0.1 * main * triangle(tau, 1200.0, 200.0)
    pulse = make_pulse(tau + 1000.0, 3.0 + 266.7 * np.concatenate([np.zeros(500), response])[:len(tau)],
                       266.7, 500.0, 2000.0)
    alpha = 0.308 / 220.0 ** 2
    levels = compress(np.array([-220.0, -73.33, 73.33, 220.0]), alpha)
    figures = budget_figures(make_budget(pulse, alpha, 700.0, levels, 3.0, 10.0))
    assert figures["residual_isi_pct"] == pytest.approx(10.0, abs=1e-3)
    assert figures["budget_level3_mv"] == pytest.approx(152.2, abs=0.1)
    assert figures["budget_level2_mv"] == pytest.approx(70.8, abs=0.1)
    assert figures["budget_pd_eye2_mv"] == pytest.approx(58.8, abs=0.5)


def test_main_cursor_must_be_positive(pulse):
    with pytest.raises(ValueError):
        make_budget(pulse, 0.0, 200.0, [-240.0, -80.0, 80.0, 240.0], 3.0, 10.0)
