import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests" / "cases" / "make_stream.py"
sys.path.insert(0, str(SCRIPT.parent))

from make_stream import bank_figures, channel_voltages, pattern_symbols  # noqa: E402


def generate(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def read_figures(path):
    return {name: float(value) for name, value in (line.split() for line in path.read_text().splitlines())}


# CHANNEL

def test_post_cursor_adds_the_previous_symbol(tmp_path):
    # PRBS7 from all ones starts 0000001000001100, that is levels 0 0 0 3 0 0 2 0
    assert generate("channel", "--cursors", "1,0.1", "--outer-mv", 220, "--out", tmp_path).returncode == 0
    stream = np.loadtxt(tmp_path / "stream.txt")
    symbols = np.loadtxt(tmp_path / "symbols.txt", dtype=int)
    assert list(symbols[:8]) == [0, 0, 0, 3, 0, 0, 2, 0]
    assert stream[3] == pytest.approx(220 - 22, abs=1e-3)
    assert stream[4] == pytest.approx(-220 + 22, abs=1e-3)
    assert stream[6] == pytest.approx(220 / 3 - 22, abs=1e-3)
    assert stream[7] == pytest.approx(-220 + 22 / 3, abs=1e-3)


def test_stream_wraps_with_no_seam(tmp_path):
    assert generate("channel", "--cursors", "1,0.25", "--out", tmp_path).returncode == 0
    stream = np.loadtxt(tmp_path / "stream.txt")
    symbols = np.loadtxt(tmp_path / "symbols.txt", dtype=int)
    levels = np.array([-220, -220 / 3, 220 / 3, 220])
    assert stream[0] == pytest.approx(levels[symbols[0]] + 0.25 * levels[symbols[-1]], abs=1e-3)


def test_closed_form_targets(tmp_path):
    assert generate("channel", "--cursors", "1,0.1", "--outer-mv", 220, "--out", tmp_path).returncode == 0
    figures = read_figures(tmp_path / "expect.txt")
    assert figures["target_e0"] == pytest.approx(-146.667, abs=1e-3)
    assert figures["target_o1"] == pytest.approx(0.0, abs=1e-3)
    assert figures["target_e2"] == pytest.approx(146.667, abs=1e-3)
    assert figures["level3"] == pytest.approx(220.0, abs=1e-3)
    # eye edges: outer level less the worst post-cursor, inner level plus it
    assert figures["high_e2"] == pytest.approx(198.0, abs=1e-3)
    assert figures["low_e2"] == pytest.approx(220 / 3 + 22, abs=1e-3)


def test_thd_compresses_the_outer_level(tmp_path):
    # alpha * A^2 = 0.308 at THD -20 dB
    assert generate("channel", "--cursors", "1", "--thd-db", -20, "--out", tmp_path).returncode == 0
    stream = np.loadtxt(tmp_path / "stream.txt")
    assert stream[3] == pytest.approx(220 * (1 - 0.308), rel=2e-3)
    figures = read_figures(tmp_path / "expect.txt")
    assert figures["level3"] == pytest.approx(220 * (1 - 0.308), rel=2e-3)
    assert figures["target_e2"] < 146.667 - 20


def test_one_level_and_idle_have_no_targets(tmp_path):
    assert generate("channel", "--cursors", "1", "--pattern", "level", "--level", 2,
                    "--out", tmp_path / "level").returncode == 0
    stream = np.loadtxt(tmp_path / "level" / "stream.txt")
    assert np.all(stream == pytest.approx(220 / 3, abs=1e-3))
    assert (tmp_path / "level" / "expect.txt").read_text() == ""
    assert generate("idle", "--out", tmp_path / "idle").returncode == 0
    assert np.all(np.loadtxt(tmp_path / "idle" / "stream.txt") == 0.0)
    assert not (tmp_path / "idle" / "symbols.txt").exists()


def test_random_pattern_is_seeded():
    first = pattern_symbols("random", 4096, seed=3)
    assert np.array_equal(first, pattern_symbols("random", 4096, seed=3))
    assert not np.array_equal(first, pattern_symbols("random", 4096, seed=4))
    assert set(first) == {0, 1, 2, 3}


# EYE EDGES PER BANK

@pytest.mark.parametrize("spread", [(5.0, -5.0), (-5.0, 5.0)])
def test_edges_are_the_worst_sample_of_each_bank(spread):
    symbols = np.array([0, 0, 1, 1, 2, 2, 3, 3] * 2)
    voltages = np.array([-150.0, -50.0, 50.0, 150.0])[symbols]
    voltages[8] += spread[0]
    voltages[11] += spread[1]
    figures = bank_figures(voltages, symbols)
    assert figures["low_e0"] == pytest.approx(-150.0 + max(spread[0], 0.0))
    assert figures["high_o0"] == pytest.approx(-50.0 + min(spread[1], 0.0))
    assert figures["target_e1"] == pytest.approx(0.0)


def test_levels_scale_with_the_outer_level():
    symbols = np.array([0, 3])
    assert channel_voltages(symbols, np.array([1.0]), 300.0) == pytest.approx([-300.0, 300.0])
    assert channel_voltages(symbols, np.array([0.5]), 300.0) == pytest.approx([-300.0, 300.0])


# BAD INPUTS

def test_expect_needs_whole_prbs_periods(tmp_path):
    (tmp_path / "stream.txt").write_text("1.0\n" * 200)
    result = generate("expect", "--out", tmp_path)
    assert result.returncode == 1 and "PRBS7 periods" in result.stderr


def test_expect_rejects_a_garbled_or_missing_stream(tmp_path):
    assert generate("expect", "--out", tmp_path).returncode == 1
    (tmp_path / "stream.txt").write_text("1.0\nabc\n")
    assert generate("expect", "--out", tmp_path).returncode == 1


def test_expect_on_a_model_stream(tmp_path):
    symbols = pattern_symbols("prbs7", 254)
    voltages = channel_voltages(symbols, np.array([1.0, 0.05]), 250.0)
    (tmp_path / "stream.txt").write_text("".join(f"{v:.3f}\n" for v in voltages))
    assert generate("expect", "--out", tmp_path).returncode == 0
    figures = read_figures(tmp_path / "expect.txt")
    assert figures["level0"] == pytest.approx(-250.0, abs=12.6)
    assert figures["low_e0"] < figures["target_e0"] < figures["high_e0"]


@pytest.mark.parametrize("arguments", [
    ["channel", "--cursors", "0,1"],
    ["channel", "--cursors", "1,x"],
    ["channel", "--cursors", "1", "--symbols", "255"],
    ["channel", "--cursors", "1", "--outer-mv", "-5"],
    ["channel", "--cursors", "1", "--pattern", "level", "--level", "4"],
])
def test_bad_channel_arguments_fail(tmp_path, arguments):
    assert generate(*arguments, "--out", tmp_path).returncode == 1
