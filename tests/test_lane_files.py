import numpy as np
import pytest

import lane_files


def write(path, text):
    path.write_text(text)
    return str(path)


def test_ctle_dc_in_millivolts(tmp_path):
    table = write(tmp_path / "dc.txt", "v-sweep v(padp,padn) v(slp,sln)\n-1 -0.36 -0.25\n1 0.36 0.20\n")
    rows = [line.split() for line in lane_files.ctle_dc(table).splitlines()]
    assert [float(value) for value in rows[0]] == [-360.0, -250.0]
    assert [float(value) for value in rows[1]] == [360.0, 200.0]


def test_pulse_header_and_units(tmp_path):
    times = [i * 100e-12 for i in range(60)]
    table = write(tmp_path / "p.txt", "time v\n" + "".join(f"{t} {0.001 * i}\n" for i, t in enumerate(times)))
    text = lane_files.pulse(table, 266.67, 2000.0)
    lines = text.splitlines()
    assert lines[:3] == ["# amplitude_mv 266.6700", "# ui_ps 500", "# t0_ps 2000.000"]
    time, millivolts = map(float, lines[3 + 7].split())
    assert time == pytest.approx(700e-12)
    assert millivolts == pytest.approx(7.0)


def test_pulse_run_too_short(tmp_path):
    table = write(tmp_path / "p.txt", "time v\n0 0\n1e-9 0\n")
    with pytest.raises(ValueError, match="ends before"):
        lane_files.pulse(table, 266.67, 2000.0)


@pytest.mark.parametrize("text", ["", "time v\n0 0\n1e-9 abc\n", "time v w\n0 0\n1e-9 1\n", "time v\n0 nan\n1 0\n"])
def test_garbled_tables_fail(tmp_path, text):
    table = write(tmp_path / "bad.txt", text)
    with pytest.raises(ValueError):
        lane_files.read_table(table, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        lane_files.read_table(str(tmp_path / "absent.txt"), 2)


def test_pulse_background_subtracted(tmp_path):
    times = [i * 100e-12 for i in range(60)]
    kickback = [0.010 * (i % 10 == 0) for i in range(60)]
    step = [0.050 * (25 <= i < 30) for i in range(60)]
    quiet = write(tmp_path / "q.txt", "time v\n" + "".join(f"{t} {-0.09 + k}\n" for t, k in zip(times, kickback)))
    loud = write(tmp_path / "p.txt", "time v\n" + "".join(f"{t} {-0.09 + k + s}\n" for t, k, s in zip(times, kickback, step)))
    values = [float(line.split()[1]) for line in lane_files.pulse(loud, 266.67, 2000.0, quiet).splitlines()[3:]]
    assert values[20] == pytest.approx(0.0, abs=1e-6)
    assert values[27] == pytest.approx(50.0, abs=1e-6)


def test_pulse_background_too_short(tmp_path):
    times = [i * 100e-12 for i in range(60)]
    loud = write(tmp_path / "p.txt", "time v\n" + "".join(f"{t} 0.001\n" for t in times))
    quiet = write(tmp_path / "q.txt", "time v\n" + "".join(f"{t} 0.001\n" for t in times[:30]))
    with pytest.raises(ValueError, match="span"):
        lane_files.pulse(loud, 266.67, 2000.0, quiet)


def test_increasing_keeps_the_later_of_a_repeated_time():
    rows = np.array([[0.0, 1.0], [1.0, 2.0], [1.0, 3.0], [2.0, 4.0], [1.5, 9.0], [3.0, 5.0]])
    kept = lane_files.increasing(rows)
    assert kept[:, 0].tolist() == [0.0, 1.0, 2.0, 3.0]
    assert kept[:, 1].tolist() == [1.0, 3.0, 4.0, 5.0]


def test_pulse_tail_limit(tmp_path):
    times = [i * 100e-12 for i in range(80)]
    settled = [0.050 * (25 <= i < 30) + 0.0004 * (1 if i % 10 < 5 else -1) * (i >= 30) for i in range(80)]
    lingering = [s + 0.0001 * (i >= 30) for i, s in enumerate(settled)]
    good = write(tmp_path / "good.txt", "time v\n" + "".join(f"{t} {v}\n" for t, v in zip(times, settled)))
    bad = write(tmp_path / "bad.txt", "time v\n" + "".join(f"{t} {v}\n" for t, v in zip(times, lingering)))
    assert lane_files.pulse(good, 266.67, 2000.0, tail_limit=0.001)
    with pytest.raises(ValueError, match="last two UIs"):
        lane_files.pulse(bad, 266.67, 2000.0, tail_limit=0.001)


def pulse_file(path, cursors_mv, t0_ps=1000.0, phase_ps=700.0):
    """A pulse.txt whose cursors at phase_ps + k UI are cursors_mv[k], linear in between."""
    tau = np.arange(0.0, phase_ps + 500.0 * (len(cursors_mv) + 2), 10.0)
    knots = [0.0] + [phase_ps + 500.0 * k for k in range(len(cursors_mv))] + [tau[-1]]
    values = np.interp(tau, knots, [0.0] + list(cursors_mv) + [0.0])
    lines = ["# amplitude_mv 266.6700", "# ui_ps 500", f"# t0_ps {t0_ps:.3f}"]
    lines += [f"{(t + t0_ps) * 1e-12:.6e} {v:.4f}" for t, v in zip(tau, values)]
    return write(path, "\n".join(lines) + "\n")


def test_post_cursor_span_counts_to_the_last_large_cursor(tmp_path):
    path = pulse_file(tmp_path / "pulse.txt", [1.0, 0.2, 0.01, 0.006, 0.001, 0.0])
    assert lane_files.post_cursor_span(path, 0.005) == (3, pytest.approx(700.0))
    assert lane_files.post_cursor_span(path, 0.02)[0] == 1


def test_post_cursor_span_sees_negative_cursors(tmp_path):
    path = pulse_file(tmp_path / "pulse.txt", [-1.0, 0.0, -0.3, 0.0, 0.0])
    assert lane_files.post_cursor_span(path, 0.01)[0] == 2


def test_post_cursor_span_needs_a_pulse_file(tmp_path):
    with pytest.raises(ValueError):
        lane_files.post_cursor_span(write(tmp_path / "x.txt", "1 2\n3 4\n"), 0.01)


def test_sampling_delay_is_midway_between_the_bracketing_steps():
    tests = [(156.0, False), (-50.0, True), (50.0, True), (103.0, False), (76.0, True), (89.0, False)]
    delay, bracket = lane_files.sampling_delay(tests)
    assert delay == pytest.approx(82.5)
    assert bracket == pytest.approx(13.0)


@pytest.mark.parametrize("tests", [[(10.0, True), (20.0, True)], [(10.0, False), (20.0, False)]])
def test_sampling_delay_needs_both_sides(tests):
    with pytest.raises(ValueError, match="bracket"):
        lane_files.sampling_delay(tests)


def test_sampling_delay_refuses_a_missed_step_well_before_a_taken_one():
    with pytest.raises(ValueError, match="other outcome"):
        lane_files.sampling_delay([(100.0, True), (80.0, False)])


def test_delay_tests_need_both_phases(tmp_path):
    path = write(tmp_path / "d.txt", "even 0 10.0 1\neven 1 30.0 0\n")
    with pytest.raises(ValueError, match="both phases"):
        lane_files.read_delay_tests(path)


@pytest.mark.parametrize("line", ["even 0 abc 1", "even 0 10.0 2", "even 0"])
def test_delay_tests_garbled(tmp_path, line):
    path = write(tmp_path / "d.txt", f"{line}\nodd 0 10.0 1\n")
    with pytest.raises(ValueError, match="not a delay test"):
        lane_files.read_delay_tests(path)


def test_delay_command_prints_both_phases(tmp_path, capsys):
    path = write(tmp_path / "d.txt", "even 0 100 0\neven 1 60 1\nodd 0 140 1\nodd 1 180 0\n")
    assert lane_files.main(["delay", path]) == 0
    out = capsys.readouterr().out
    assert "delay_even_ps = 80.0" in out
    assert "delay_odd_ps = 160.0" in out


@pytest.mark.parametrize("position", [0, 1, 3, 64, 127, 128, 200])
def test_seed_starts_the_pattern_at_its_position(position):
    from prbs import prbs7_symbols
    seed = lane_files.prbs7_seed(position)
    assert prbs7_symbols(40, seed) == prbs7_symbols(position + 40)[position:]


def test_window_seeds_differ_by_one_symbol():
    from prbs import prbs7_symbols
    assert prbs7_symbols(10, lane_files.prbs7_seed(128)) == prbs7_symbols(11)[1:]



# TRIM STEP AND OFFSETS

def test_trip_point_between_the_last_low_and_first_high():
    trip, bracket = lane_files.trip_point([(0.0, True), (-8.0, False), (-4.0, True), (-6.0, False), (-5.0, False)])
    assert trip == pytest.approx(-4.5)
    assert bracket == pytest.approx(1.0)


def test_trip_point_needs_both_decisions():
    with pytest.raises(ValueError, match="bracket"):
        lane_files.trip_point([(1.0, True), (2.0, True)])


def test_trip_point_refuses_crossed_decisions_beyond_its_tolerance():
    with pytest.raises(ValueError, match="other outcome"):
        lane_files.trip_point([(3.0, False), (1.0, True)], tolerance_mv=1.0)


def test_trip_point_takes_a_small_overlap_as_its_middle():
    trip, bracket = lane_files.trip_point([(0.2, False), (3.3, False), (3.9, True), (3.0, True), (2.7, True)])
    assert trip == pytest.approx(3.0)
    assert bracket == pytest.approx(-0.6)


def bisected(trip_mv, window_mv=60.0, steps=8):
    tests, low, high = [], -window_mv, window_mv
    for _ in range(steps):
        level = (low + high) / 2
        tests.append((level, level > trip_mv))
        if level > trip_mv:
            high = level
        else:
            low = level
    return tests


def trim_tests(offsets, steps, curve_mid_mv, stepped=("e0", "e1")):
    """Bisections of every slicer at trim 32, and of the stepped ones at trims 0 and 63 as well."""
    lines = []
    for slicer, offset, step in zip(lane_files.SLICERS, offsets, steps):
        for code in (32, 0, 63) if slicer in stepped else (32,):
            for level, high in bisected(curve_mid_mv + offset + (code - 32) * step, window_mv=160.0, steps=16):
                lines.append(f"{code} {slicer} {level:.6f} {int(high)}")
    return "\n".join(lines) + "\n"


def curve(tmp_path, mid_mv):
    return write(tmp_path / "dac.txt", "".join(f"{code} {mid_mv + 5.4 * (code - 64):.4f}\n" for code in range(128)))


def test_slicer_trim_known_offsets_and_step(tmp_path):
    offsets = [1.5, -2.0, 0.5, 3.0, -1.0, 0.0, -3.5]
    steps = [2.0, 2.4, 2.4, 2.1, 2.3, 2.5, 1.9]
    path = write(tmp_path / "trim.txt", trim_tests(offsets, steps, 2.7))
    from mismatch import read_curve
    pairs = dict(line.split() for line in lane_files.slicer_trim(lane_files.read_trim_tests(path),
                                                                 read_curve(curve(tmp_path, 2.7))).splitlines())
    assert float(pairs["trim_step_mv"]) == pytest.approx(2.2, abs=0.01)
    assert float(pairs["step_e0"]) == pytest.approx(2.0, abs=0.01)
    assert float(pairs["step_e1"]) == pytest.approx(2.4, abs=0.01)
    assert "step_e2" not in pairs
    for slicer, offset in zip(lane_files.SLICERS, offsets):
        assert float(pairs[f"offset_{slicer}"]) == pytest.approx(offset, abs=0.01)


@pytest.mark.parametrize("stepped", [("e0", "e1"), ("e1", "e0")])
def test_slicer_trim_fails_when_a_higher_code_lowers_the_trip_point(tmp_path, stepped):
    steps = [2.0, -2.2, 2.4, 2.1, 2.3, 2.5, 1.9]
    path = write(tmp_path / "trim.txt", trim_tests([0.0] * 7, steps, 0.0, stepped))
    from mismatch import read_curve
    with pytest.raises(ValueError, match="e1"):
        lane_files.slicer_trim(lane_files.read_trim_tests(path), read_curve(curve(tmp_path, 0.0)))


def test_slicer_trim_needs_a_slicer_at_both_ends(tmp_path):
    text = trim_tests([0.0] * 7, [2.0] * 7, 0.0)
    kept = "".join(line + "\n" for line in text.splitlines() if not line.startswith("63 "))
    from mismatch import read_curve
    with pytest.raises(ValueError, match="no trim step"):
        lane_files.slicer_trim(lane_files.read_trim_tests(write(tmp_path / "trim.txt", kept)),
                               read_curve(curve(tmp_path, 0.0)))


def test_trim_command_writes_what_training_reads(tmp_path, capsys):
    path = write(tmp_path / "trim.txt", trim_tests([1.0] * 7, [2.0] * 7, 0.0))
    assert lane_files.main(["trim", path, "--dac", curve(tmp_path, 0.0)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split()[0] == "trim_step_mv"
    assert [line.split()[0] for line in lines[1:8]] == [f"offset_{slicer}" for slicer in lane_files.SLICERS]


def test_trim_tests_need_every_slicer_at_mid_trim(tmp_path):
    text = trim_tests([0.0] * 7, [2.0] * 7, 0.0)
    kept = "".join(line + "\n" for line in text.splitlines() if not line.startswith("32 err "))
    with pytest.raises(ValueError, match="err at trim 32"):
        lane_files.read_trim_tests(write(tmp_path / "trim.txt", kept))


@pytest.mark.parametrize("line", ["32 e0 1.0", "32 e9 1.0 1", "64 e0 1.0 1", "-1 e0 1.0 1", "32 e0 x 1", "32 e0 1.0 2",
                                  "32 e0 nan 1", "32 e0 1.0 1 7"])
def test_garbled_trim_tests_fail(tmp_path, line):
    text = trim_tests([0.0] * 7, [2.0] * 7, 0.0) + line + "\n"
    with pytest.raises(ValueError, match="not a trim test"):
        lane_files.read_trim_tests(write(tmp_path / "trim.txt", text))


def test_trim_command_fails_without_its_files(tmp_path, capsys):
    assert lane_files.main(["trim", str(tmp_path / "none.txt"), "--dac", str(tmp_path / "none_dac.txt")]) == 1
    assert "trim_step_mv" not in capsys.readouterr().out


def test_slicer_trim_fails_on_decisions_that_overlap_by_half_a_step(tmp_path):
    text = trim_tests([0.0] * 7, [2.0] * 7, 0.0)
    path = write(tmp_path / "trim.txt", text + "32 o1 1.2 0\n")
    from mismatch import read_curve
    with pytest.raises(ValueError, match="o1 at trim 32 overlap"):
        lane_files.slicer_trim(lane_files.read_trim_tests(path), read_curve(curve(tmp_path, 0.0)))
    path = write(tmp_path / "trim.txt", text + "32 o1 0.8 0\n")
    pairs = dict(line.split() for line in lane_files.slicer_trim(lane_files.read_trim_tests(path),
                                                                 read_curve(curve(tmp_path, 0.0))).splitlines())
    assert float(pairs["trip_overlap_mv"]) == pytest.approx(0.8, abs=0.01)
