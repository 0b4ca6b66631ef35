import subprocess
from pathlib import Path

import numpy as np
import pytest

from prbs import prbs7_symbols

ROOT = Path(__file__).resolve().parents[1]
HARNESS = ROOT / "build" / "harness" / "Vharness"
LSB_MV = 5.4
FIGURES = ("settle_words", "threshold_settle_words", "cal_words")


# HELPERS

@pytest.fixture(scope="module")
def harness():
    assert HARNESS.is_file(), f"{HARNESS} is missing: run `make harness` first"
    return HARNESS


def write_inputs(folder, outer_mv):
    """Two PRBS7 periods of clean PAM4 levels and a straight DAC curve."""
    folder.mkdir()
    levels = np.array([-outer_mv, -outer_mv / 3, outer_mv / 3, outer_mv])
    volts = levels[np.array(prbs7_symbols(254))]
    (folder / "stream.txt").write_text("".join(f"{v:.4f}\n" for v in volts))
    (folder / "dac.txt").write_text("".join(f"{c} {(c - 64) * LSB_MV:.3f}\n" for c in range(128)))
    return folder


def train(harness, folder, words=66000):
    out = folder / "codes.txt"
    result = subprocess.run([str(harness), f"+stream={folder / 'stream.txt'}", f"+dac={folder / 'dac.txt'}",
                             "+noise_mv=3", f"+words={words}", f"+out={out}"],
                            capture_output=True, text=True, timeout=60)
    printed = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name] = value
    written = dict(line.split() for line in out.read_text().splitlines())
    for name in FIGURES:
        assert written[name] == printed[name], f"{name}: printed {printed[name]}, written {written[name]}"
    return result.returncode, written["state"], {name: int(written[name]) for name in FIGURES}


# FIGURES

def test_threshold_settle_moves_with_the_stream(harness, tmp_path):
    # INIT starts the levels low, so a wider eye takes the thresholds further. On a clean stream they settle
    # in the level blocks, ahead of the parks and the confirm window that fill the second half of settle_words.
    figures = {}
    for outer_mv in (160.0, 240.0):
        status, state, figures[outer_mv] = train(harness, write_inputs(tmp_path / f"outer{outer_mv:.0f}", outer_mv))
        assert (status, state) == (0, "RUN")
        assert 0 < figures[outer_mv]["threshold_settle_words"] <= figures[outer_mv]["settle_words"] / 2
        assert figures[outer_mv]["cal_words"] > 0

    narrow, wide = figures[160.0], figures[240.0]
    assert narrow["threshold_settle_words"] < wide["threshold_settle_words"]


def test_no_figure_without_run(harness, tmp_path):
    status, state, figures = train(harness, write_inputs(tmp_path / "short", 220.0), words=3000)
    assert status == 3
    assert state != "RUN"
    assert figures == {name: -1 for name in FIGURES}
