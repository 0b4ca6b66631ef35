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
# The front end holds a known differential in cal and has a known DC gain from the pads otherwise.
# The slicer trips where inp - inn = gain (thp - thn) + offset + step (code - 32).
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
bdiff diff vss v = v(cal) > 0.6 ? {cal_output} : {front_gain}*(v(padp) - v(padn)) + {normal_output}
boutp outp vss v = 0.85 + v(diff)/2
boutn outn vss v = 0.85 - v(diff)/2
.ends
.subckt strongarm inp inn thp thn clk outp outn t5 t4 t3 t2 t1 t0 vdd vss
bcode code vss v = 32*(v(t5) > 0.6) + 16*(v(t4) > 0.6) + 8*(v(t3) > 0.6) + 4*(v(t2) > 0.6) + 2*(v(t1) > 0.6) + (v(t0) > 0.6)
bdecide decide vss v = v(inp) - v(inn) > {slicer_gain}*(v(thp) - v(thn)) + {slicer_offset} + {trim_step}*(v(code) - 32)
boutp outp vss v = v(decide) > 0.5 ? v(vdd) : 0
boutn outn vss v = v(decide) > 0.5 ? 0 : v(vdd)
.ends
.subckt sr_latch s r q qb vdd vss
rq s q 1meg
rqb r qb 1meg
.ends
"""


def run_deck(tmp_path, offset=0.011, cal_output=0.002, step=0.002, gain=0.9, body=None):
    body = DECK.read_text() if body is None else body
    assert FRONTEND_INCLUDE in body, "the bench no longer includes the front end"
    title, rest = body.split("\n", 1)
    parameters = (f".param cal_output={cal_output} front_gain=1.3 normal_output=-0.004 "
                  f"slicer_gain={gain} slicer_offset={offset} trim_step={step}\n")
    deck = tmp_path / "slicer_case.sp"
    deck.write_text(title + "\n" + parameters + STAND_INS + rest.replace(FRONTEND_INCLUDE, ""))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE):
        figures[name] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


@pytest.mark.parametrize("offset_mv, code", [(11.0, 27), (-11.0, 38)])
def test_known_offset_and_trim_read_back(tmp_path, offset_mv, code):
    returncode, figures, log = run_deck(tmp_path, offset=offset_mv / 1000)
    assert returncode == 0, log

    # The trip point is taken relative to the 2 mV that the front end holds in cal.
    assert figures["trip_untrimmed_mv"] == pytest.approx(offset_mv - 2.0, abs=0.5)
    assert figures["offset_untrimmed_mv"] == pytest.approx(abs(offset_mv - 2.0), abs=0.5)

    # The search keeps the highest code whose trip point is still below the input.
    assert figures["trim_code"] == code
    assert figures["trip_trimmed_mv"] == pytest.approx(-1.0, abs=0.3)
    assert figures["offset_trimmed_mv"] == pytest.approx(1.0, abs=0.3)


def test_trim_step_range_and_gain(tmp_path):
    returncode, figures, log = run_deck(tmp_path, step=0.0015, gain=1.15)
    assert returncode == 0, log
    assert figures["trim_step_mv"] == pytest.approx(1.5, abs=0.03)
    assert figures["trim_range_low_mv"] == pytest.approx(-48.0, abs=1.0)
    assert figures["trim_range_high_mv"] == pytest.approx(46.5, abs=1.0)
    assert figures["threshold_gain"] == pytest.approx(1.15, abs=0.02)
    assert figures["cal_input_mv"] == pytest.approx(2.0, abs=0.01)


def test_trip_point_outside_every_bracket_fails(tmp_path):
    returncode, figures, log = run_deck(tmp_path, offset=0.4)
    assert returncode != 0
    assert "offset_untrimmed_mv" not in figures
    assert "no trip point inside the bracket in pass 1" in log


def test_insane_threshold_gain_fails(tmp_path):
    returncode, figures, log = run_deck(tmp_path, gain=0.3, offset=0.002)
    assert returncode != 0
    assert "offset_trimmed_mv" not in figures


def test_missing_slicer_fails(tmp_path):
    body = DECK.read_text()
    instance = re.search(r"^xslicer .*$", body, re.MULTILINE)
    assert instance, "the bench no longer instantiates the slicer as xslicer"
    body = body.replace(instance.group(0), instance.group(0).replace(" strongarm", " strongarm_missing"))
    returncode, figures, log = run_deck(tmp_path, body=body)
    assert returncode != 0
    assert "offset_untrimmed_mv" not in figures
    assert "offset_trimmed_mv" not in figures
