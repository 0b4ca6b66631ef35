import itertools
import subprocess

import pytest

from conftest import ROOT

NAMES = ["e0", "e1", "e2", "o0", "o1", "o2", "err"]
TRIM_STEP_MV = 1.5
LSB_MV = 5.4


# HELPERS

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("ctrl") / "ctrl_tb.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / "bench_common.sv",
                                                     ROOT / "tests" / "rtl" / "ctrl_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "ctrl_tb", *map(str, sources)],
                   check=True, capture_output=True)
    return image


def run(bench, offsets, **settings):
    arguments = [f"+offset_{name}={offset}" for name, offset in zip(NAMES, offsets)]
    arguments += [f"+{key}={value}" for key, value in settings.items()]
    result = subprocess.run(["vvp", "-n", str(bench), *arguments], capture_output=True, text=True, check=True)
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = int(value)
    return values


def threshold(offset, trim, code, trim_step=TRIM_STEP_MV, dac_offset=0.0):
    return (code - 64) * LSB_MV + dac_offset + offset + (trim - 32) * trim_step


def expected_trim(offset, **curve):
    """Largest trim whose output is still high at zero input, as the search keeps it."""
    high = [trim for trim in range(64) if threshold(offset, trim, 64, **curve) < 0]
    return max(high) if high else 0


def expected_trip(offset, trim, **curve):
    """Lowest code whose output is low; without noise the search settles there."""
    return min(code for code in range(128) if threshold(offset, trim, code, **curve) >= 0)


def check_slicers(figures, offsets, **curve):
    for name, offset in zip(NAMES, offsets):
        trim = expected_trim(offset, **curve)
        assert figures[f"trim_{name}"] == trim, name
        assert abs(threshold(offset, trim, 64, **curve)) <= curve.get("trim_step", TRIM_STEP_MV), name
        assert figures[f"trip_{name}"] == expected_trip(offset, trim, **curve), name


# OFFSET SIGN PATTERNS
# Every sign pattern of (20, 5, 20) mV on the even phase, and the opposite pattern on the odd phase.

@pytest.mark.parametrize("signs", list(itertools.product([1, -1], repeat=3)))
def test_sign_patterns_trim_within_a_step(bench, signs):
    even = [s * m for s, m in zip(signs, (20.0, 5.0, 20.0))]
    odd = [-s * m for s, m in zip(signs, (17.0, 8.0, 23.0))]
    offsets = even + odd + [11.0 * signs[0]]
    figures = run(bench, offsets)
    assert figures["cal_failed"] == 0
    assert figures["cal_timeout"] == 0
    assert figures["state_after_cal"] == 2
    check_slicers(figures, offsets)


def test_coarse_trim_moves_trip_codes(bench):
    offsets = [13.0, -29.0, 3.0, -7.0, 21.0, -2.0, -40.0]
    curve = {"trim_step": 8.0, "dac_offset": -4.0}
    figures = run(bench, offsets, trim_step_mv=8.0, dac_offset_mv=-4.0)
    check_slicers(figures, offsets, **curve)
    assert {figures[f"trip_{name}"] for name in NAMES} != {64}


def test_long_pipeline(bench):
    offsets = [-33.0, 4.0, 18.0, 9.0, -15.0, 30.0, -6.0]
    figures = run(bench, offsets, latency=7)
    check_slicers(figures, offsets)


def test_noise_trims_within_a_step(bench):
    offsets = [19.0, -6.0, 24.0, -12.0, 2.0, -27.0, 8.0]
    figures = run(bench, offsets, noise_mv=1.0)
    assert figures["cal_failed"] == 0
    for name, offset in zip(NAMES, offsets):
        residual = threshold(offset, figures[f"trim_{name}"], 64)
        assert abs(residual) <= TRIM_STEP_MV + 0.5, name
        assert abs(figures[f"trip_{name}"] - 64 + residual / LSB_MV) <= 1, name


# FAILURES

def test_offsets_past_the_trim_range_are_flagged(bench):
    offsets = [3.0, 60.0, -4.0, 6.0, 0.5, -60.0, 2.0]
    figures = run(bench, offsets)
    assert figures["cal_failed"] == 0b0100010
    assert figures["state_after_cal"] == 5
    assert figures["trim_e1"] == 0
    assert figures["trim_o2"] == 63
    assert figures["cal_words"] < 4096


def test_skip_leaves_trims_and_mid_trip_codes(bench):
    figures = run(bench, [40.0] * 7, skip=1)
    assert figures["state_after_cal"] == 2
    assert figures["cal_failed"] == 0
    for name in NAMES:
        assert figures[f"trim_{name}"] == 32
        assert figures[f"trip_{name}"] == 64


# REGISTERS

def test_register_defaults_and_writes(bench):
    figures = run(bench, [0.0] * 7, registers=1)
    reset = {int(key[6:]): value for key, value in figures.items() if key.startswith("reset_")}
    written = {int(key[8:]): value for key, value in figures.items() if key.startswith("written_")}
    assert len(reset) == 64 and len(written) == 64
    assert reset[0x01] == 256
    assert reset[0x02] == (6 << 8) | 15
    assert reset[0x03] == 0
    assert [reset[0x10 + s] for s in range(7)] == [64] * 7
    assert [reset[0x18 + s] for s in range(7)] == [32] * 7
    assert [reset[0x20 + s] for s in range(7)] == [64] * 7

    # start and clear read 0, the other CONTROL bits read back
    assert written[0x00] == 0x0006
    assert written[0x01] == 300
    assert written[0x02] == 0x92B4 & 0x7F7F
    assert written[0x1B] == 0x11
    assert [written[0x18 + s] for s in range(7) if s != 3] == [32] * 6
    # DAC codes are read only
    assert written[0x10] == 64
    for address in list(range(0x07, 0x08)) + list(range(0x0C, 0x10)) + [0x17, 0x1F, 0x27] + list(range(0x2C, 0x30)):
        assert written[address] == 0, hex(address)


def test_restart_without_calibration_abandons_it(bench):
    # e0 is flagged about 230 cycles into CAL, before the restart
    offsets = [60.0, -5.0, 20.0, -30.0, 7.0, -12.0, 11.0]
    figures = run(bench, offsets, abort_at=600)
    assert figures["cal_cycles_after_restart"] == 0
    assert figures["state_after_cal"] in (2, 3)
    assert figures["cal_failed"] == 0
    assert figures["cal_words"] == 0
    assert [figures[f"trim_{name}"] for name in NAMES] == [32] * 7


# A DAC path with no gain never moves its slicer, so the trip-code search runs to the end of the codes.

def test_dead_dac_paths_are_flagged(bench):
    offsets = [6.0, -3.0, 9.0, -8.0, 4.0, 1.0, -5.0]
    figures = run(bench, offsets, gain_e0=0.0, gain_o1=0.0)
    assert figures["cal_failed"] == 0b0010001
    assert figures["cal_timeout"] == 0
    assert figures["state_after_cal"] == 5


def test_timeout_flags_the_slicers_not_done(bench):
    offsets = [6.0, -3.0, 9.0, -8.0, 4.0, 1.0, -5.0]
    dead = {f"gain_{name}": 0.0 for name in NAMES}
    figures = run(bench, offsets, **dead)
    assert figures["cal_timeout"] == 1
    assert figures["cal_failed"] == 0b1111111
    assert figures["cal_words"] == 4096
    assert figures["state_after_cal"] == 5
