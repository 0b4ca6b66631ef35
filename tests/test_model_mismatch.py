import numpy as np
import pytest

import mismatch
from lane_model import read_dac_curves, read_offsets

HEADER = """* slow
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1 reltol=1e-3
.temp 105
.param vdd=1.14
"""

LOG = """No. of Data Rows : 65
bracketed = 1.0000000000e+00
gain_low = 1.0355382705e+00
gain_high = 1.0306188854e+00
offset_mv = -3.037665935e+00
Note: Simulation executed from .control section
"""


def test_header_switches_mismatch_on():
    text = mismatch.mismatch_header(HEADER, 13)
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch" in text
    assert ".lib /kit/models/cornerRES.lib res_wcs_mismatch" in text
    assert ".lib /kit/models/cornerDIO.lib dio_ss\n" in text
    assert ".option seed=13 reltol=1e-3" in text and "seed=1 " not in text
    assert mismatch.mismatch_header(text, 13) == text


def test_header_without_seed_gets_one():
    text = mismatch.mismatch_header(HEADER.replace(".option seed=1 reltol=1e-3\n", ""), 12)
    assert text.rstrip().endswith(".option seed=12")


def test_header_without_mos_models_fails():
    with pytest.raises(ValueError):
        mismatch.mismatch_header("* tt\n.lib /kit/models/nokit.lib mos_tt\n", 11)


def test_decks_have_their_own_seeds(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("* cells\n")
    assert mismatch.main(["decks", "--header", str(tmp_path / "header.spice"), "--netlist",
                          str(tmp_path / "cells.spice"), "--out", str(tmp_path)]) == 0
    seeds = set()
    for slicer in mismatch.SLICERS:
        header = (tmp_path / f"header_{slicer}.spice").read_text()
        seeds.add(header.split("seed=")[1].split()[0])
        deck = (tmp_path / f"mismatch_{slicer}.sp").read_text()
        assert deck.startswith(f"* fuspam mismatch sample of slicer {slicer}")
        assert f"curve_{slicer}.txt" in deck and "set num_threads=1" in deck
    assert len(seeds) == len(mismatch.SLICERS)


def test_log_values():
    assert mismatch.read_log_text(LOG, "log") == pytest.approx(
        {"bracketed": 1.0, "gain_low": 1.0355382705, "gain_high": 1.0306188854, "offset_mv": -3.037665935})


@pytest.mark.parametrize("damage", [
    ("offset_mv = -3.037665935e+00\n", ""),
    ("bracketed = 1.0000000000e+00", "bracketed = 0.0000000000e+00"),
    ("gain_low = 1.0355382705e+00", "gain_low = 2.5"),
    ("No. of Data Rows : 65", "Error: no such vector trip64"),
    ("No. of Data Rows : 65", "doAnalyses: TRAN:  Timestep too small"),
])
def test_bad_logs_fail(damage):
    with pytest.raises(ValueError):
        mismatch.read_log_text(LOG.replace(*damage), "log")


def write_sample(folder, slicer, gain, offset_mv):
    codes = np.arange(128)
    (folder / f"curve_{slicer}.txt").write_text("".join(f"{code} {(code - 64) * 5.0 * gain:.4f}\n" for code in codes))
    (folder / f"mismatch_{slicer}.log").write_text(LOG.replace("-3.037665935e+00", f"{offset_mv:.6e}"))


def test_combine_gives_the_harness_files(tmp_path, capsys):
    gains = [1.0, 1.05, 0.95, 1.0, 1.02, 0.98, 1.0]
    offsets = [-3.0, 4.0, 0.5, -11.0, 2.0, 0.0, 7.5]
    for slicer, gain, offset in zip(mismatch.SLICERS, gains, offsets):
        write_sample(tmp_path, slicer, gain, offset)
    assert mismatch.main(["combine", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "mismatch_offset_o0_mv = -11.000" in printed
    assert "mismatch_offset_max_mv = 11.000" in printed
    assert "mismatch_curve_spread_mv = 16.000" in printed

    curves = read_dac_curves(tmp_path / "curves.txt")
    assert curves.shape == (7, 128)
    assert curves[1, 127] == pytest.approx(63 * 5.0 * 1.05, abs=1e-3)
    assert curves[:, 64] == pytest.approx(np.zeros(7))
    read_offsets_mv, read_gains = read_offsets(tmp_path / "offsets.txt")
    assert read_offsets_mv == pytest.approx(offsets)
    assert read_gains == pytest.approx(np.ones(7))


@pytest.mark.parametrize("damage", ["missing_curve", "short_curve", "missing_log"])
def test_combine_fails_on_a_missing_sample(tmp_path, damage):
    for slicer in mismatch.SLICERS:
        write_sample(tmp_path, slicer, 1.0, 0.0)
    if damage == "missing_curve":
        (tmp_path / "curve_o2.txt").unlink()
    elif damage == "short_curve":
        text = (tmp_path / "curve_e1.txt").read_text().splitlines()
        (tmp_path / "curve_e1.txt").write_text("\n".join(text[:100]) + "\n")
    else:
        (tmp_path / "mismatch_err.log").unlink()
    assert mismatch.main(["combine", "--dir", str(tmp_path)]) != 0
    assert not (tmp_path / "curves.txt").exists()


@pytest.mark.parametrize("text", ["e0 3.0\nx1 2.0\n", "e0 three\n", "e0 1.0 7.0\n", "e0\n"])
def test_bad_offsets_fail(tmp_path, text):
    (tmp_path / "offsets.txt").write_text(text)
    with pytest.raises(ValueError):
        read_offsets(tmp_path / "offsets.txt")


def test_codes_with_and_without_trims(tmp_path):
    from lane_model import read_codes
    codes = "".join(f"dac_{name} {40 + k}\n" for k, name in enumerate(mismatch.SLICERS))
    (tmp_path / "codes.txt").write_text(codes)
    dac, trims = read_codes(tmp_path / "codes.txt")
    assert list(dac) == list(range(40, 47)) and list(trims) == [32] * 7
    trims = "".join(f"trim_{name} {20 + k}\n" for k, name in enumerate(mismatch.SLICERS))
    (tmp_path / "codes.txt").write_text(codes + trims)
    assert list(read_codes(tmp_path / "codes.txt")[1]) == list(range(20, 27))
    (tmp_path / "codes.txt").write_text(codes + "trim_e0 30\n")
    with pytest.raises(ValueError):
        read_codes(tmp_path / "codes.txt")
    (tmp_path / "codes.txt").write_text(codes + "".join(f"trim_{name} 64\n" for name in mismatch.SLICERS))
    with pytest.raises(ValueError):
        read_codes(tmp_path / "codes.txt")


def test_curve_files_need_two_or_eight_columns(tmp_path):
    (tmp_path / "curve.txt").write_text("".join(f"{code} {code * 5.0} {code * 5.0}\n" for code in range(128)))
    with pytest.raises(ValueError):
        read_dac_curves(tmp_path / "curve.txt")
