import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "slicer.sp"
FRONTEND_INCLUDE = ".include $ROOT/spice/frontend.spice"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# STAND-IN CELLS
# The front end holds a known differential in cal. The slicer trips where
# inp - inn = gain (thp - thn) + offset + shift(code), with shift(code) taken from a table.
STAND_INS = """
.param vdd=1.2
.subckt cap_cmim plus minus w=1u l=1u m=1
c1 plus minus 1p
.ends
.subckt frontend padp padn outp outn ibias cal vdd vss
rterm_p padp tap 50
rterm_n padn tap 50
vtap tap vss 0.9
rbias ibias vss 10k
bdiff diff vss v = v(cal) > 0.6 ? {cal_output} : 1.3*(v(padp) - v(padn))
boutp outp vss v = 0.85 + v(diff)/2
boutn outn vss v = 0.85 - v(diff)/2
.ends
.subckt strongarm inp inn thp thn clk outp outn t5 t4 t3 t2 t1 t0 vdd vss
bcode code vss v = 32*(v(t5) > 0.6) + 16*(v(t4) > 0.6) + 8*(v(t3) > 0.6) + 4*(v(t2) > 0.6) + 2*(v(t1) > 0.6) + (v(t0) > 0.6)
bshift shift vss v = pwl(v(code), SHIFT_TABLE)
bdecide decide vss v = v(inp) - v(inn) > {slicer_gain}*(v(thp) - v(thn)) + {slicer_offset} + v(shift)
boutp outp vss v = v(decide) > 0.5 ? v(vdd) : 0
boutn outn vss v = v(decide) > 0.5 ? 0 : v(vdd)
.ends
.subckt sr_latch s r q qb vdd vss
rq s q 1meg
rqb r qb 1meg
.ends
"""

STEP = 0.002


def linear_shifts(step=STEP):
    return [step * (code - 32) for code in range(64)]


def with_steps(changes, step=STEP):
    """Every step is `step` except those in changes, code -> step into that code, in units of step."""
    shifts, level = [], 0.0
    for code in range(64):
        if code:
            level += step * changes.get(code, 1.0)
        shifts.append(level)
    return [shift - shifts[32] for shift in shifts]


def run_sweep(tmp_path, shifts, gain=0.95, offset=0.004, cal_output=0.002, body=None):
    body = DECK.read_text() if body is None else body
    assert FRONTEND_INCLUDE in body, "the bench no longer includes the front end"
    title, rest = body.split("\n", 1)
    table = ", ".join(f"{code}, {shift:.6g}" for code, shift in enumerate(shifts))
    parameters = f".param cal_output={cal_output} slicer_gain={gain} slicer_offset={offset}\n"
    stand_ins = STAND_INS.replace("SHIFT_TABLE", table)
    deck = tmp_path / "slicer_sweep.sp"
    deck.write_text(title + "\n" + parameters + stand_ins + rest.replace(FRONTEND_INCLUDE, "")
                    + "\n.param trim_sweep=1\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE):
        figures[name] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


def mean_step(shifts):
    return (shifts[63] - shifts[0]) / 63


def test_even_trim_has_no_wrong_way_step(tmp_path):
    returncode, figures, log = run_sweep(tmp_path, linear_shifts())
    assert returncode == 0, log
    assert figures["trim_wrong_way_lsb"] == 0
    assert figures["trim_step_min_lsb"] == pytest.approx(1.0, abs=0.07)
    assert figures["trim_step_max_lsb"] == pytest.approx(1.0, abs=0.07)

    # The LSB is read on the threshold, so it is the step over the threshold gain.
    assert figures["sweep_lsb_threshold_mv"] == pytest.approx(1000 * STEP / 0.95, rel=0.01)

    # Only the sweep runs: no offset or range figure comes out of this run.
    assert "offset_trimmed_mv" not in figures
    assert "trim_range_low_mv" not in figures


@pytest.mark.parametrize("changes, worst", [
    ({32: -0.6, 16: -0.3}, (32, -0.6)),
    ({32: -0.3, 48: -0.6}, (48, -0.6)),
])
def test_worst_wrong_way_step_in_either_order(tmp_path, changes, worst):
    shifts = with_steps(changes)
    returncode, figures, log = run_sweep(tmp_path, shifts)
    assert returncode == 0, log
    expected = -worst[1] * STEP / mean_step(shifts)
    assert figures["trim_wrong_way_lsb"] == pytest.approx(expected, abs=0.07)
    assert figures["trim_step_min_lsb"] == pytest.approx(-expected, abs=0.07)


def test_double_step_is_not_wrong_way(tmp_path):
    shifts = with_steps({32: 2.5})
    returncode, figures, log = run_sweep(tmp_path, shifts)
    assert returncode == 0, log
    assert figures["trim_wrong_way_lsb"] == 0
    assert figures["trim_step_max_lsb"] == pytest.approx(2.5 * STEP / mean_step(shifts), abs=0.07)


def test_small_wrong_way_step_is_seen(tmp_path):
    # A step of -0.2 LSB lies just outside the window above the code before it.
    shifts = with_steps({8: -0.2})
    returncode, figures, log = run_sweep(tmp_path, shifts)
    assert returncode == 0, log
    assert figures["trim_wrong_way_lsb"] == pytest.approx(0.2 * STEP / mean_step(shifts), abs=0.07)


def test_trim_that_falls_with_the_code_fails(tmp_path):
    returncode, figures, log = run_sweep(tmp_path, [-shift for shift in linear_shifts()])
    assert returncode != 0
    assert "trim_wrong_way_lsb" not in figures
    assert "the trip does not rise from code 0 to code 63" in log


def test_trip_outside_the_range_fails(tmp_path):
    shifts = linear_shifts()
    shifts[40] = 0.4
    returncode, figures, log = run_sweep(tmp_path, shifts)
    assert returncode != 0
    assert "trim_wrong_way_lsb" not in figures
    assert "no trip point inside the bracket at code 40" in log


def test_missing_slicer_fails(tmp_path):
    body = DECK.read_text()
    instance = re.search(r"^xslicer .*$", body, re.MULTILINE)
    assert instance, "the bench no longer instantiates the slicer as xslicer"
    body = body.replace(instance.group(0), instance.group(0).replace(" strongarm", " strongarm_missing"))
    returncode, figures, log = run_sweep(tmp_path, linear_shifts(), body=body)
    assert returncode != 0
    assert "trim_wrong_way_lsb" not in figures
