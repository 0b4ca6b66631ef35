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
