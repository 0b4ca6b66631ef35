import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("excursion_lsb", "static_step_min_mv", "static_step_max_mv")
FRONTEND_INCLUDE = ".include $ROOT/spice/frontend.spice"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# STAND-IN CELLS
# The DAC's bits add with known weights, 2.5 mV a code on each output. The bits named fast reach
# the outputs at once and the others through a 2 ns pole, so a carry between the two groups swings
# the threshold by a known number of codes before it settles. The slicer trips at a known pair
# gain and the front end has a known gain, so the static steps are known in mV.

def stand_ins(fast_bits, weights=(1, 2, 4, 8, 16, 32, 64), pole_ns=2.0):
    fast = " + ".join(f"{weights[bit]}*v(code{bit})/1.2" for bit in range(7) if bit in fast_bits) or "0"
    slow = " + ".join(f"{weights[bit]}*v(code{bit})/1.2" for bit in range(7) if bit not in fast_bits) or "0"
    return f"""
.param vdd=1.2
.subckt threshold_dac code6 code5 code4 code3 code2 code1 code0 thp thn vdd vss
bfast fast vss v = {fast}
bslow slow_source vss v = {slow}
rslow slow_source slow 2k
cslow slow vss {pole_ns / 2}p
bthp thp vss v = 0.85 + 0.0025*(v(fast) + v(slow) - 63.5)
bthn thn vss v = 0.85 - 0.0025*(v(fast) + v(slow) - 63.5)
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
boutp outp vss v = 0.8 + 0.6*(v(padp) - v(padn))
boutn outn vss v = 0.8 - 0.6*(v(padp) - v(padn))
.ends
"""


def run_bench(folder, cells, gain=1.0, offset=0.0):
    lines = (ROOT / "benches" / "dac_step.sp").read_text().splitlines()
    assert FRONTEND_INCLUDE in lines, "dac_step.sp no longer includes the front end"
    body = []
    for line in lines[1:]:
        if line == FRONTEND_INCLUDE:
            continue
        if line.startswith("xslicer "):
            line += f" gain={gain} offset={offset}"
        body.append(line)
    (folder / "stand_in.sp").write_text("\n".join(["stand-in run", cells, *body, ""]))
    result = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+) = (\S+)\s*$", line)
        if match and match.group(1) in FIGURES:
            found[match.group(1)] = float(match.group(2))
    return found, log


# KNOWN ANSWERS

def test_glitch_free_dac_gives_no_excursion(tmp_path):
    found, log = run_bench(tmp_path, stand_ins(fast_bits=()))
    assert set(found) == set(FIGURES), log
    assert found["excursion_lsb"] == pytest.approx(0.0, abs=0.02)
    assert found["static_step_min_mv"] == pytest.approx(5.0, abs=0.08)
    assert found["static_step_max_mv"] == pytest.approx(5.0, abs=0.08)


def test_pair_gain_scales_the_static_steps(tmp_path):
    found, log = run_bench(tmp_path, stand_ins(fast_bits=()), gain=1.2, offset=0.01)
    assert found["static_step_min_mv"] == pytest.approx(6.0, abs=0.1), log
    assert found["static_step_max_mv"] == pytest.approx(6.0, abs=0.1)


def test_fast_msb_overshoots_by_the_lower_bits(tmp_path):
    # At 63 to 64 the MSB arrives first, so the threshold reaches about code 127 before it settles
    # at 64, and at 64 to 63 it passes through code 0 on its way down.
    found, log = run_bench(tmp_path, stand_ins(fast_bits=(6,)))
    assert found["excursion_lsb"] == pytest.approx(62.0, abs=1.5), log


def test_wrong_way_move_counts_as_excursion(tmp_path):
    # With bit 5 first, 63 to 64 drops to about code 31 before rising to 64, 32 codes the wrong way,
    # more than the 31 codes of overshoot at 31/32 and 95/96.
    found, log = run_bench(tmp_path, stand_ins(fast_bits=(5,)))
    assert found["excursion_lsb"] == pytest.approx(31.6, abs=1.0), log


def test_leg_weight_error_moves_both_static_steps(tmp_path):
    # Bit 5 at 34 codes: 31 to 32 steps by 3 codes and 63 to 64 by -1 code, at 5 mV a code.
    weights = (1, 2, 4, 8, 16, 34, 64)
    found, log = run_bench(tmp_path, stand_ins(fast_bits=(), weights=weights))
    assert found["static_step_max_mv"] == pytest.approx(15.0, abs=0.2), log
    assert found["static_step_min_mv"] == pytest.approx(-5.0, abs=0.2)


# INPUTS THAT MUST FAIL

def test_step_that_does_not_settle_prints_no_excursion(tmp_path):
    found, log = run_bench(tmp_path, stand_ins(fast_bits=(), pole_ns=40.0))
    assert "excursion_lsb" not in found, log
    assert "no excursion" in log


def test_missing_output_prints_no_figures(tmp_path):
    cells = stand_ins(fast_bits=()).replace("bthn thn vss", "bthn thn_open vss")
    found, log = run_bench(tmp_path, cells)
    assert found == {}, log
