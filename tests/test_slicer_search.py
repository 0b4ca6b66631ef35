import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "slicer.sp"
CELLS = ("strongarm", "sr_latch")


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must point at the kit"
    kit = Path(pdk_root) / "ihp-sg13g2"
    return kit / "libs.tech" / "ngspice", kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def build_cells():
    targets = [f"build/xschem/{cell}.spice" for cell in CELLS]
    subprocess.run(["make", *targets], cwd=ROOT, check=True, capture_output=True)
    return [ROOT / target for target in targets]


def typical_header(netlists):
    ngspice_dir, stdcells = kit_paths()
    models = ngspice_dir / "models"
    lines = [
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        ".option reltol=1e-3",
        ".temp 27",
        ".param vdd=1.2",
        f".include {stdcells}",
    ]
    lines += [f".include {path}" for path in netlists]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    ngspice_dir, _ = kit_paths()
    osdi = ngspice_dir / "osdi"
    text = "set num_threads=1\nset ng_nomodcheck\n"
    text += "".join(f"osdi {osdi / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))
    (folder / ".spiceinit").write_text(text)


def with_input_offset(body, volts):
    line = "Rinp source_p inp 350\n"
    assert line in body, "the bench no longer has the expected input resistor"
    return body.replace(line, f"Voffset offset_p source_p {volts}\nRinp offset_p inp 350\n")


def run_deck(tmp_path, body):
    title, rest = body.split("\n", 1)
    deck = tmp_path / "slicer_case.sp"
    deck.write_text(title + "\n" + typical_header(build_cells()) + rest)
    spiceinit(tmp_path)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE):
        figures[name] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


@pytest.mark.parametrize("offset_mv", [20.0, -20.0])
def test_known_input_offset_reads_back(tmp_path, offset_mv):
    body = with_input_offset(DECK.read_text(), offset_mv / 1000)
    returncode, figures, log = run_deck(tmp_path, body)
    assert returncode == 0, log

    # Raising inp by the offset moves the trip point, referred to the source, by minus the offset.
    assert figures["trip_untrimmed_mv"] == pytest.approx(-offset_mv, abs=1.5)
    assert figures["offset_untrimmed_mv"] == pytest.approx(abs(offset_mv), abs=1.5)

    # The trip point rises with the code, so a positive offset on inp needs a code above 32.
    if offset_mv > 0:
        assert figures["trim_code"] > 32
    else:
        assert figures["trim_code"] < 32
    assert figures["offset_trimmed_mv"] <= 2.0


def test_trip_point_outside_bracket_fails(tmp_path):
    body = with_input_offset(DECK.read_text(), 0.15)
    returncode, figures, log = run_deck(tmp_path, body)
    assert returncode != 0
    assert "offset_untrimmed_mv" not in figures
    assert "outside the +-100 mV bracket" in log


def test_missing_slicer_fails(tmp_path):
    body = DECK.read_text()
    instance = re.search(r"^xslicer .*$", body, re.MULTILINE)
    assert instance, "the bench no longer instantiates the slicer as xslicer"
    body = body.replace(instance.group(0), instance.group(0).replace(" strongarm", " strongarm_missing"))
    returncode, figures, log = run_deck(tmp_path, body)
    assert "offset_untrimmed_mv" not in figures
    assert "offset_trimmed_mv" not in figures
