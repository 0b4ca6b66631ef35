import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import prbs

ROOT = Path(__file__).resolve().parents[1]

# First bits from all ones, worked out by hand from b[n] = b[n-6] XOR b[n-7]
FIRST_BITS = "0000001000001100001010001111"


# PRBS7

def test_first_bits_from_seed():
    assert "".join(map(str, prbs.prbs7(len(FIRST_BITS)))) == FIRST_BITS


def test_period_and_balance():
    bits = prbs.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert bits[:126] != bits[1:127]


def test_recurrence():
    bits = prbs.prbs7(500, seed=0x35)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))


def test_symbols_follow_bit_pairs():
    assert prbs.prbs7_symbols(14) == [0, 0, 0, 3, 0, 0, 2, 0, 0, 3, 3, 0, 2, 2]
    symbols = prbs.prbs7_symbols(3 * 127)
    assert symbols[:127] == symbols[127:254]
    assert sorted(set(symbols)) == [0, 1, 2, 3]


# GRAY MAPPING

def test_gray_both_ways():
    table = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
    for pair, level in table.items():
        assert prbs.gray_decode(*pair) == level
        assert prbs.gray_encode(level) == pair
    assert prbs.symbols_from_bits([1, 0, 0, 1]) == [3, 1]
    bits = prbs.prbs7(254)
    assert prbs.bits_from_symbols(prbs.symbols_from_bits(bits)) == bits


def test_levels():
    assert prbs.LEVELS_MV[0] == -400
    assert prbs.LEVELS_MV[3] == 400
    assert prbs.LEVELS_MV[2] == pytest.approx(133.33, abs=0.01)
    assert prbs.LEVELS_MV[1] == pytest.approx(-133.33, abs=0.01)


# DRIVER WAVEFORM

def test_pwl_edges_and_levels():
    points = prbs.driver_pwl([0, 2, 2, 3], 1e-9)
    expected = [(0.0, -0.4), (1.46e-9, -0.4), (1.54e-9, 0.4 / 3), (2.46e-9, 0.4 / 3),
                (2.54e-9, 0.4), (3.0e-9, 0.4)]
    assert len(points) == len(expected)
    for (t, v), (t_want, v_want) in zip(points, expected):
        assert t == pytest.approx(t_want, abs=1e-15)
        assert v == pytest.approx(v_want, abs=1e-9)


def test_deck_emf_is_twice_the_level():
    deck = prbs.driver_deck([3, 0], 0.0)
    lines = deck.splitlines()
    start = lines.index("vemfp emfp 0 pwl(")
    first_values = lines[start + 1].split()[1:7]
    assert first_values == ["0.000p", "0.900000", "40.000p", "1.300000", "460.000p", "1.300000"]
    start = lines.index("vemfn emfn 0 pwl(")
    assert lines[start + 1].split()[1:5] == ["0.000p", "0.900000", "40.000p", "0.500000"]
    assert "rsrcp emfp drivep 50" in lines
    assert "cpadn driven 0 200f" in lines
    assert "cblockp drivep outp 100n" in lines
    assert "cblockn driven outn 100n" in lines
    assert ".subckt pam4_driver outp outn" in lines


def run_ngspice(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_driver_in_ngspice(tmp_path):
    symbols = [0, 3, 3, 1, 2, 0]
    delay = 1e-9
    prbs.write_driver(tmp_path / "driver.spice", symbols, delay)
    run_ngspice(f"""driver check
.include {tmp_path / 'driver.spice'}
xdriver p n pam4_driver
rloadp p c 50
rloadn n c 50
vc c 0 0.6
.control
set num_threads=1
tran 1p 4.5n 0 1p
wrdata {tmp_path / 'wave.txt'} v(p)-v(n) v(p)+v(n)
.endc
.end
""", tmp_path)
    data = np.loadtxt(tmp_path / "wave.txt")
    t, vd, vsum = data[:, 0], data[:, 1], data[:, 3]

    # settled levels at the middle of each symbol
    for k, level in enumerate(symbols):
        middle = delay + (k + 0.5) * prbs.UI
        assert np.interp(middle, t, vd) == pytest.approx(prbs.LEVELS_MV[level] / 1000, abs=1e-3)
    # the load keeps its own common mode behind the DC blocks
    assert np.interp(delay + 0.5 * prbs.UI, t, vsum) / 2 == pytest.approx(0.6, abs=1e-3)

    # rising edge from level 0 to 3: 50 % at the boundary, 20-80 % of a 80 ps ramp is 48 ps
    boundary = delay + prbs.UI
    window = (t > boundary - 200e-12) & (t < boundary + 200e-12)
    tw, vw = t[window], vd[window]
    crossing = {fraction: np.interp(-0.4 + 0.8 * fraction, vw, tw) for fraction in (0.2, 0.5, 0.8)}
    assert crossing[0.5] == pytest.approx(boundary, abs=8e-12)
    assert crossing[0.8] - crossing[0.2] == pytest.approx(48e-12, abs=6e-12)

    # falling edge from level 2 to 0 lands on its own boundary
    boundary = delay + 5 * prbs.UI
    window = (t > boundary - 200e-12) & (t < boundary + 200e-12)
    middle_level = (prbs.LEVELS_MV[2] + prbs.LEVELS_MV[0]) / 2000
    falling = np.interp(middle_level, vd[window][::-1], t[window][::-1])
    assert falling == pytest.approx(boundary, abs=8e-12)


def test_dc_blocks_start_settled_and_droop_slowly(tmp_path):
    # A run of the outer level into 100 ohm decays with tau = 200 ohm * 50 nF = 10 us.
    symbols = [3] * 400
    prbs.write_driver(tmp_path / "driver.spice", symbols, 0.0)
    run_ngspice(f"""droop check
.include {tmp_path / 'driver.spice'}
xdriver p n pam4_driver
rloadp p c 50
rloadn n c 50
vc c 0 0.6
.control
set num_threads=1
tran 1n 200n 0 1n
wrdata {tmp_path / 'wave.txt'} v(p)-v(n)
.endc
.end
""", tmp_path)
    data = np.loadtxt(tmp_path / "wave.txt")
    t, vd = data[:, 0], data[:, 1]
    assert np.interp(0.0, t, vd) == pytest.approx(0.0, abs=1e-3)
    assert np.interp(1e-9, t, vd) == pytest.approx(0.4, abs=1e-3)
    assert np.interp(200e-9, t, vd) == pytest.approx(0.4 * np.exp(-200e-9 / 10e-6), abs=3e-4)


def test_cli_writes_include_and_symbols(tmp_path):
    out = tmp_path / "driver.spice"
    result = subprocess.run([sys.executable, str(ROOT / "model" / "prbs.py"), "--symbols", "20",
                             "--delay", "1.5n", "--out", str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "symbols = 20" in result.stdout
    assert prbs.read_symbols(tmp_path / "driver_symbols.txt") == prbs.prbs7_symbols(20)
    assert "first at 1500.0 ps" in out.read_text()

    result = subprocess.run([sys.executable, str(ROOT / "model" / "prbs.py"), "--list", "1,1,2,1",
                             "--out", str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "driver_symbols.txt").read_text() == "1\n1\n2\n1\n"


# BAD INPUT

@pytest.mark.parametrize("symbols", [[], [0, 4], [-1], [0, "2"], [1.0], [True]])
def test_bad_symbols_fail(symbols):
    with pytest.raises(ValueError):
        prbs.driver_pwl(symbols, 0.0)


def test_bad_bits_and_arguments_fail():
    with pytest.raises(ValueError):
        prbs.symbols_from_bits([0, 1, 1])
    with pytest.raises(ValueError):
        prbs.gray_decode(2, 0)
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs.prbs7(-1)
    with pytest.raises(ValueError):
        prbs.driver_pwl([0, 1], -1e-9)
    with pytest.raises(ValueError):
        prbs.driver_pwl([0, 1], 0.0, edge=600e-12)


def test_garbled_symbol_file_fails(tmp_path):
    path = tmp_path / "symbols.txt"
    path.write_text("0\n3\nx\n")
    with pytest.raises(ValueError):
        prbs.read_symbols(path)
    path.write_text("0\n5\n")
    with pytest.raises(ValueError):
        prbs.read_symbols(path)
    with pytest.raises(OSError):
        prbs.read_symbols(tmp_path / "missing.txt")


@pytest.mark.parametrize("arguments", [
    [],
    ["--symbols", "10", "--list", "0,1"],
    ["--list", "0,x,2"],
    ["--list", "0,4"],
    ["--symbols", "0"],
    ["--symbols", "10", "--delay", "soon"],
])
def test_cli_bad_arguments_fail(tmp_path, arguments):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "prbs.py"), "--out",
                             str(tmp_path / "driver.spice"), *arguments], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "driver.spice").exists()
