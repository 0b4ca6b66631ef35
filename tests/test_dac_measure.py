import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CODES = range(128)
TRIP_CODES = (0, 32, 64, 96, 127)
FIGURES = ("step_min_mv", "step_max_mv", "threshold_low_mv", "threshold_high_mv", "instance_difference_mv")

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# HELPERS

def measurement_code(deck, first, last):
    """The deck's own .control lines from the section `first` up to `last`."""
    text = (ROOT / "benches" / deck).read_text()
    start = text.index(f"* {first}")
    end = text.index(last, start)
    return text[start:end]


def linear_curve(lsb_mv=5.0, sign=1.0):
    return [sign * (code - 63.5) * lsb_mv * 1e-3 for code in CODES]


def vector_lines(name, values):
    lines = [f"let {name} = vector({len(values)})"]
    lines += [f"let {name}[{index}] = {value!r}" for index, value in enumerate(values)]
    return lines


def trips(curve, gain, offset):
    return [gain * curve[code] + offset for code in TRIP_CODES]


def run_deck(lines, folder):
    deck = "\n".join(["measurement test", "v1 a 0 1", "r1 a 0 1k", ".control", "set num_threads=1", *lines,
                      ".endc", ".end", ""])
    (folder / "test.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "test.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def figures(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+) = (\S+)\s*$", line)
        if match and match.group(1) in FIGURES:
            found[match.group(1)] = float(match.group(2))
    return found


def bench_inputs(curve_a, curve_b, trip_a, trip_b, bracketed=1):
    lines = ["let trip_codes = vector(5)*32", "let trip_codes[4] = 127", f"let bracketed = {bracketed}"]
    if curve_a is not None:
        lines += vector_lines("dac_a", curve_a)
    if curve_b is not None:
        lines += vector_lines("dac_b", curve_b)
    lines += vector_lines("trip_a", trip_a) + vector_lines("trip_b", trip_b)
    return lines


def bench_figures(tmp_path, curve_a, curve_b, trip_a, trip_b, bracketed=1):
    code = measurement_code("dac.sp", "THRESHOLDS", ".endc")
    log = run_deck(bench_inputs(curve_a, curve_b, trip_a, trip_b, bracketed) + [code], tmp_path)
    return figures(log), log


# DAC BENCH

def test_linear_curve_gives_known_figures(tmp_path):
    curve = linear_curve()
    found, log = bench_figures(tmp_path, curve, curve, trips(curve, 1.0, 0.010), trips(curve, 1.0, -0.007))
    assert set(found) == set(FIGURES), log
    assert found["step_min_mv"] == pytest.approx(5.0, abs=1e-3)
    assert found["step_max_mv"] == pytest.approx(5.0, abs=1e-3)
    assert found["threshold_low_mv"] == pytest.approx(-317.5, abs=1e-2)
    assert found["threshold_high_mv"] == pytest.approx(317.5, abs=1e-2)
    assert found["instance_difference_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("order", ["a_larger", "b_larger"])
def test_pair_gain_is_applied_in_both_orders(tmp_path, order):
    curve = linear_curve()
    larger, smaller = trips(curve, 1.1, 0.004), trips(curve, 0.9, -0.004)
    trip_a, trip_b = (larger, smaller) if order == "a_larger" else (smaller, larger)
    found, log = bench_figures(tmp_path, curve, curve, trip_a, trip_b)
    assert found["step_min_mv"] == pytest.approx(4.5, abs=1e-3), log
    assert found["step_max_mv"] == pytest.approx(5.5, abs=1e-3)
    assert found["threshold_low_mv"] == pytest.approx(-285.75, abs=1e-2)
    assert found["threshold_high_mv"] == pytest.approx(285.75, abs=1e-2)
    assert found["instance_difference_mv"] == pytest.approx(63.5, abs=1e-2)


@pytest.mark.parametrize("instance", ["a", "b"])
def test_reversed_step_is_found_in_either_instance(tmp_path, instance):
    curve = linear_curve()
    bent = list(curve)
    bent[70] = bent[69] - 1e-3
    curve_a, curve_b = (bent, curve) if instance == "a" else (curve, bent)
    found, log = bench_figures(tmp_path, curve_a, curve_b, trips(curve_a, 1.0, 0.0), trips(curve_b, 1.0, 0.0))
    assert found["step_min_mv"] == pytest.approx(-1.0, abs=1e-3), log
    assert found["step_max_mv"] == pytest.approx(11.0, abs=1e-3)
    assert found["instance_difference_mv"] == pytest.approx(6.0, abs=1e-3)


def test_steps_beyond_300_mv_are_not_counted(tmp_path):
    curve = linear_curve()
    bent = list(curve)
    bent[2] = bent[1] - 2e-3
    found, log = bench_figures(tmp_path, bent, curve, trips(bent, 1.0, 0.0), trips(curve, 1.0, 0.0))
    assert found["step_min_mv"] == pytest.approx(5.0, abs=1e-3), log


def test_falling_curve_reads_as_negative_steps(tmp_path):
    curve = linear_curve(sign=-1.0)
    found, log = bench_figures(tmp_path, curve, curve, trips(curve, 1.0, 0.0), trips(curve, 1.0, 0.0))
    assert found["step_max_mv"] == pytest.approx(-5.0, abs=1e-3), log
    assert found["threshold_low_mv"] == pytest.approx(317.5, abs=1e-2)


def test_missing_curve_prints_no_figures(tmp_path):
    curve = linear_curve()
    found, log = bench_figures(tmp_path, curve, None, trips(curve, 1.0, 0.0), trips(curve, 1.0, 0.0))
    assert found == {}, log
    assert "error" in log.lower()


def test_flat_curve_prints_no_figures(tmp_path):
    flat = [0.0] * 128
    found, log = bench_figures(tmp_path, flat, flat, trips(flat, 1.0, 0.0), trips(flat, 1.0, 0.0))
    assert found == {}, log


def test_failed_bisection_prints_no_figures(tmp_path):
    curve = linear_curve()
    found, log = bench_figures(tmp_path, curve, curve, trips(curve, 1.0, 0.0), trips(curve, 1.0, 0.0), bracketed=0)
    assert found == {}, log


# WHOLE DECKS ON STAND-IN CELLS
# The decks run unchanged on behavioural cells with a known DAC step and a known pair gain and
# offset, behind a front end of known gain, so the pad drive, the search, the interpolation and
# the figures are checked together.

STAND_INS = """
.param vdd=1.2
.subckt threshold_dac code6 code5 code4 code3 code2 code1 code0 thp thn vdd vss
bthp thp vss v = 0.85 + 0.0025*(64*(v(code6) > 0.6) + 32*(v(code5) > 0.6) + 16*(v(code4) > 0.6) + 8*(v(code3) > 0.6) + 4*(v(code2) > 0.6) + 2*(v(code1) > 0.6) + (v(code0) > 0.6) - 63.5)
bthn thn vss v = 0.85 - 0.0025*(64*(v(code6) > 0.6) + 32*(v(code5) > 0.6) + 16*(v(code4) > 0.6) + 8*(v(code3) > 0.6) + 4*(v(code2) > 0.6) + 2*(v(code1) > 0.6) + (v(code0) > 0.6) - 63.5)
.ends
.subckt strongarm inp inn thp thn clk outp outn t5 t4 t3 t2 t1 t0 vdd vss gain=1 offset=0
boutp outp vss v = (v(inp) - v(inn) > gain*(v(thp) - v(thn)) + offset) ? v(vdd) : 0
boutn outn vss v = (v(inp) - v(inn) > gain*(v(thp) - v(thn)) + offset) ? 0 : v(vdd)
.ends
.subckt sr_latch s r q qb vdd vss
rq s q 1meg
rqb r qb 1meg
.ends
.subckt frontend padp padn outp outn ibias cal vdd vss
rterm_p padp tap 50
rterm_n padn tap 50
vtap tap vss 0.9
rbias ibias vss 10k
boutp outp vss v = 0.8 + 0.6*(v(padp) - v(padn)) + (v(cal) > 0.6 ? 0.0015 : 0)
boutn outn vss v = 0.8 - 0.6*(v(padp) - v(padn)) - (v(cal) > 0.6 ? 0.0015 : 0)
.ends
"""
FRONTEND_INCLUDE = ".include $ROOT/spice/frontend.spice"


def run_stand_in(deck, folder, slicers):
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    assert FRONTEND_INCLUDE in lines, f"{deck} no longer includes the front end"
    body = []
    for line in lines[1:]:
        if line == FRONTEND_INCLUDE:
            continue
        name = line.split()[0] if line.split() else ""
        if name in slicers:
            gain, offset = slicers[name]
            line += f" gain={gain} offset={offset}"
        body.append(line)
    text = "\n".join(["stand-in run", STAND_INS, *body, ""])
    (folder / "stand_in.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


@pytest.mark.parametrize("order", ["a_larger", "b_larger"])
def test_bench_deck_finds_known_gain_and_drops_offset(tmp_path, order):
    larger, smaller = (1.1, 0.02), (0.95, -0.015)
    slicers = {"xslicer_a": larger, "xslicer_b": smaller} if order == "a_larger" else \
              {"xslicer_a": smaller, "xslicer_b": larger}
    log = run_stand_in("dac.sp", tmp_path, slicers)
    found = figures(log)
    assert set(found) == set(FIGURES), log
    assert found["step_min_mv"] == pytest.approx(4.75, abs=0.08)
    assert found["step_max_mv"] == pytest.approx(5.5, abs=0.08)
    assert found["threshold_low_mv"] == pytest.approx(-0.95 * 317.5, abs=1.0)
    assert found["threshold_high_mv"] == pytest.approx(0.95 * 317.5, abs=1.0)
    assert found["instance_difference_mv"] == pytest.approx(0.15 * 317.5, abs=1.0)


def test_bench_deck_moves_a_search_that_ran_to_its_edge(tmp_path):
    log = run_stand_in("dac.sp", tmp_path, {"xslicer_a": (1.5, 0.0), "xslicer_b": (1.0, 0.0)})
    found = figures(log)
    assert found["step_max_mv"] == pytest.approx(7.5, abs=0.08), log
    assert found["instance_difference_mv"] == pytest.approx(0.5 * 317.5, abs=1.0)


def test_bench_deck_prints_nothing_beyond_its_search_range(tmp_path):
    log = run_stand_in("dac.sp", tmp_path, {"xslicer_a": (1.9, 0.0), "xslicer_b": (1.0, 0.0)})
    assert figures(log) == {}, log


def test_curve_deck_writes_known_curve(tmp_path):
    log = run_stand_in("dac_curve.sp", tmp_path, {"xslicer": (1.2, 0.01)})
    rows = [line.split() for line in (tmp_path / "dac_curve.txt").read_text().splitlines()]
    assert [int(row[0]) for row in rows] == list(CODES), log
    for code, row in enumerate(rows):
        assert float(row[1]) == pytest.approx(1.2 * (code - 63.5) * 5.0, abs=1.0)

    # 10 mV of slicer offset less the 3 mV that the front end holds in cal
    offset = re.search(r"^slicer_offset_mv = (\S+)$", log, re.MULTILINE)
    assert offset, log
    assert float(offset.group(1)) == pytest.approx(7.0, abs=0.3)


# CURVE DECK

def curve_inputs(curve, trip, bracketed=1):
    lines = ["let trip_codes = vector(5)*32", "let trip_codes[4] = 127", f"let bracketed = {bracketed}",
             "let cal_output = 0"]
    if curve is not None:
        lines += vector_lines("dac", curve)
    return lines + vector_lines("trip", trip)


def run_curve_deck(tmp_path, curve, trip, bracketed=1):
    code = measurement_code("dac_curve.sp", "THRESHOLDS", ".endc")
    return run_deck(curve_inputs(curve, trip, bracketed) + [code], tmp_path)


def test_curve_file_holds_every_code(tmp_path):
    curve = linear_curve()
    log = run_curve_deck(tmp_path, curve, trips(curve, 1.2, 0.015))
    rows = [line.split() for line in (tmp_path / "dac_curve.txt").read_text().splitlines()]
    assert [int(row[0]) for row in rows] == list(CODES), log
    for code, row in enumerate(rows):
        assert float(row[1]) == pytest.approx(1.2 * (code - 63.5) * 5.0, abs=1e-2)


def test_missing_curve_writes_no_file(tmp_path):
    curve = linear_curve()
    run_curve_deck(tmp_path, None, trips(curve, 1.0, 0.0))
    assert not (tmp_path / "dac_curve.txt").exists()


def test_failed_bisection_writes_no_file(tmp_path):
    curve = linear_curve()
    run_curve_deck(tmp_path, curve, trips(curve, 1.0, 0.0), bracketed=0)
    assert not (tmp_path / "dac_curve.txt").exists()
