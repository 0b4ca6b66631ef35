import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import frontend_pulse  # noqa: E402

PERIOD = 1e-9
RISE = 40e-12
HIGH = 1.2
RECORD = 16e-9
STEP = 5e-12


def clock(time, start):
    """Bench clock: 0 to HIGH in RISE from start, high for 460 ps, once a period."""
    phase = np.mod(time - start, PERIOD)
    return HIGH * np.clip(np.minimum(phase / RISE, (500e-12 - phase) / RISE + 1), 0, 1)


def record(bumps=(), step=STEP):
    """Time, residual, ck and ckb, with the residual 0 but for (centre, height) triangles 10 ps wide."""
    time = np.arange(0, RECORD + step / 2, step)
    residual = np.zeros_like(time)
    for centre, height in bumps:
        residual += height * np.clip(1 - np.abs(time - centre) / 10e-12, 0, None)
    return time, residual, clock(time, 0.0), clock(time, 500e-12)


def edge_middle(index, odd=False):
    """The clock's middle on its index-th rising edge."""
    return index * PERIOD + (500e-12 if odd else 0.0) + RISE / 2


def write_records(folder, bumps=(), delay=60e-12, steps=None, duplicate=True):
    """Residual record and delay steps as the deck writes them."""
    time, residual, ck, ckb = record(bumps)
    lines = [" time outc v(ck) v(ckb)"]
    for index, row in enumerate(zip(time, residual, ck, ckb)):
        lines.append(" ".join(f"{value:.12e}" for value in row))
        if duplicate and index % 97 == 5:
            lines.append(lines[-1])
    (folder / "frontend_residual.txt").write_text("\n".join(lines) + "\n")
    if steps is None:
        steps = bisection(delay)
    rows = ["test crossing_s seen"] + [f"{number} {crossing:.6E} {seen}"
                                       for number, (crossing, seen) in enumerate(steps, 1)]
    (folder / "frontend_steps.txt").write_text("\n".join(rows) + "\n")


def bisection(delay, tests=8, early=-150e-12, late=250e-12):
    """Crossings and decisions of a slicer that samples delay after the clock's middle."""
    steps = []
    for test in range(tests):
        position = (early + late) / 2
        middle = edge_middle(test + 2)
        crossing = middle + position
        seen = int(crossing < middle + delay)
        if seen:
            early = position
        else:
            late = position
        steps.append((crossing, seen))
    return steps


# CLOCK EDGES

def test_rising_edges_sit_at_the_middle_of_the_swing():
    time, _, ck, ckb = record()
    edges = frontend_pulse.rising_edges(time, ck)
    assert len(edges) == 16
    assert edges == pytest.approx([edge_middle(index) for index in range(16)], abs=0.1e-12)
    odd = frontend_pulse.rising_edges(time, ckb)
    assert odd[0] == pytest.approx(edge_middle(0, odd=True), abs=0.1e-12)


def test_still_clock_fails():
    time = np.linspace(0, RECORD, 500)
    with pytest.raises(ValueError):
        frontend_pulse.rising_edges(time, np.full_like(time, 0.6))


# SAMPLING DELAY

def test_delay_is_found_from_the_bisection():
    edges = [edge_middle(index) for index in range(16)]
    for delay in (35e-12, 80e-12, -20e-12):
        found = frontend_pulse.sampling_delay(bisection(delay), edges)
        assert found == pytest.approx(delay, abs=2e-12)


def test_delay_does_not_depend_on_the_order_of_the_steps():
    edges = [edge_middle(index) for index in range(16)]
    steps = bisection(70e-12)
    forward = frontend_pulse.sampling_delay(steps, edges)
    backward = frontend_pulse.sampling_delay(steps[::-1], edges)
    assert forward == backward == pytest.approx(70e-12, abs=2e-12)


def test_steps_all_taken_fail():
    edges = [edge_middle(index) for index in range(16)]
    with pytest.raises(ValueError):
        frontend_pulse.sampling_delay([(edge_middle(2) + 10e-12, True), (edge_middle(3) + 20e-12, True)], edges)


def test_crossed_decisions_fail():
    edges = [edge_middle(index) for index in range(16)]
    steps = [(edge_middle(2) + 80e-12, True), (edge_middle(3) + 40e-12, False)]
    with pytest.raises(ValueError):
        frontend_pulse.sampling_delay(steps, edges)


def test_step_far_from_every_edge_fails():
    # A failed crossing measure leaves -1 s.
    edges = [edge_middle(index) for index in range(16)]
    steps = bisection(60e-12)
    steps[3] = (-1.0, steps[3][1])
    with pytest.raises(ValueError):
        frontend_pulse.sampling_delay(steps, edges)


# RESIDUAL AT THE SAMPLING INSTANTS

def residual_mv(bumps, delay=60e-12):
    time, residual, ck, ckb = record(bumps)
    edges = np.concatenate((frontend_pulse.rising_edges(time, ck), frontend_pulse.rising_edges(time, ckb)))
    return 1000 * frontend_pulse.sampled_residual(time, residual, edges, delay)


def test_bump_inside_the_window_counts_and_outside_does_not():
    instant = edge_middle(8) + 60e-12
    assert residual_mv([(instant + 20e-12, 0.8e-3), (instant + 45e-12, 2e-3)]) == pytest.approx(0.8, abs=0.01)
    assert residual_mv([(instant - 45e-12, 2e-3)]) == pytest.approx(0.0, abs=0.01)


def test_window_follows_the_delay_not_the_clock():
    # At the clock's middle alone, or before it, the bump would be missed or wrongly caught.
    instant = edge_middle(9, odd=True) + 80e-12
    assert residual_mv([(instant, -1.1e-3)], delay=80e-12) == pytest.approx(1.1, abs=0.01)
    assert residual_mv([(instant, -1.1e-3)], delay=0.0) == pytest.approx(0.0, abs=0.01)
    assert residual_mv([(edge_middle(9, odd=True) - 80e-12, 1.1e-3)], delay=80e-12) == pytest.approx(0.0, abs=0.01)


def test_worst_edge_in_either_order():
    first = residual_mv([(edge_middle(7) + 60e-12, 0.3e-3), (edge_middle(11, odd=True) + 60e-12, -0.9e-3)])
    second = residual_mv([(edge_middle(7) + 60e-12, -0.9e-3), (edge_middle(11, odd=True) + 60e-12, 0.3e-3)])
    assert first == second == pytest.approx(0.9, abs=0.01)


def test_edges_before_the_channel_settles_are_left_out():
    assert residual_mv([(edge_middle(3) + 60e-12, 5e-3)]) == pytest.approx(0.0, abs=0.01)
    assert residual_mv([(edge_middle(6) + 60e-12, 0.5e-3)]) == pytest.approx(0.5, abs=0.01)


def test_window_between_simulated_points_is_interpolated():
    # Points 40 ps apart: the window edges fall between them, and the values there count.
    time = np.arange(0, RECORD + 1e-12, 40e-12)
    residual = np.where(np.abs(time - 8.12e-9) < 1e-15, 1e-3, 0.0)
    ck = clock(time, 0.0)
    edges = np.array([edge_middle(index) for index in range(6, 16)])
    found = frontend_pulse.sampled_residual(time, residual, edges, 60e-12)
    assert found == pytest.approx(1e-3 * (1 - (8.12e-9 - 8.105e-9) / 40e-12), abs=1e-6)
    assert len(frontend_pulse.rising_edges(time, ck)) == 16


def test_too_few_edges_fail():
    time, residual, ck, _ = record()
    edges = frontend_pulse.rising_edges(time, ck)[:9]
    with pytest.raises(ValueError):
        frontend_pulse.sampled_residual(time, residual, edges, 60e-12)


# FILES

def write_response(folder):
    frequency = 25e6 * np.arange(1, 1001)
    response = 0.5 * np.exp(-1j * 2 * np.pi * frequency * 2e-9) * np.exp(-(frequency / 8e9) ** 2)
    lines = [" frequency real(response) imag(response)"]
    lines += [f"{f:.10e} {h.real:.10e} {h.imag:.10e}" for f, h in zip(frequency, response)]
    (folder / "frontend_response.txt").write_text("\n".join(lines) + "\n")


def run_main(folder, capsys):
    status = frontend_pulse.main([str(folder)])
    output = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in output.splitlines())
    return status, {name: float(value) for name, value in figures.items()}


def test_main_prints_delay_and_residual(tmp_path, capsys):
    write_response(tmp_path)
    write_records(tmp_path, bumps=[(edge_middle(10) + 70e-12, 0.7e-3)], delay=55e-12)
    status, figures = run_main(tmp_path, capsys)
    assert status == 0
    assert figures["sample_delay_ps"] == pytest.approx(55, abs=2)
    assert figures["cal_residual_sampled_mv"] == pytest.approx(0.7, abs=0.01)
    assert figures["outer_level_mv"] == pytest.approx(400, abs=2)


def test_missing_residual_record_fails(tmp_path, capsys):
    write_response(tmp_path)
    write_records(tmp_path)
    (tmp_path / "frontend_residual.txt").unlink()
    assert frontend_pulse.main([str(tmp_path)]) != 0


def test_missing_steps_fail(tmp_path, capsys):
    write_response(tmp_path)
    write_records(tmp_path)
    (tmp_path / "frontend_steps.txt").unlink()
    assert frontend_pulse.main([str(tmp_path)]) != 0


def test_garbled_residual_row_fails(tmp_path):
    write_response(tmp_path)
    write_records(tmp_path)
    path = tmp_path / "frontend_residual.txt"
    lines = path.read_text().splitlines()
    lines[800] = lines[800].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert frontend_pulse.main([str(tmp_path)]) != 0


def test_residual_row_short_of_a_column_fails(tmp_path):
    write_response(tmp_path)
    write_records(tmp_path)
    path = tmp_path / "frontend_residual.txt"
    lines = path.read_text().splitlines()
    lines[800] = " ".join(lines[800].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    assert frontend_pulse.main([str(tmp_path)]) != 0


def test_time_running_backwards_fails(tmp_path):
    write_response(tmp_path)
    write_records(tmp_path, duplicate=False)
    path = tmp_path / "frontend_residual.txt"
    lines = path.read_text().splitlines()
    lines[300], lines[301] = lines[301], lines[300]
    path.write_text("\n".join(lines) + "\n")
    assert frontend_pulse.main([str(tmp_path)]) != 0


def test_step_without_decision_fails(tmp_path):
    # The deck writes 2 when the slicer's output could not be read.
    steps = bisection(60e-12)
    steps[4] = (steps[4][0], 2)
    write_response(tmp_path)
    write_records(tmp_path, steps=steps)
    assert frontend_pulse.main([str(tmp_path)]) != 0


def test_steps_that_never_bracket_fail(tmp_path):
    steps = [(edge_middle(test + 2) + 50e-12, 1) for test in range(8)]
    write_response(tmp_path)
    write_records(tmp_path, steps=steps)
    assert frontend_pulse.main([str(tmp_path)]) != 0
