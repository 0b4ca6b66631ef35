import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from prbs import prbs7_symbols  # noqa: E402

HARNESS = ROOT / "build" / "track-harness" / "Vtrack_harness"
LSB_MV = 5.4
SYMBOLS = 4096
SETTLE_LIMIT_WORDS = 20000


# HELPERS

@pytest.fixture(scope="session")
def harness():
    subprocess.run(["make", "-s", "track-harness"], cwd=ROOT, check=True, capture_output=True)
    return HARNESS


def write_dac(path, lsb_mv=LSB_MV):
    path.write_text("".join(f"{c} {(c - 64) * lsb_mv:.3f}\n" for c in range(128)))
    return path


def write_stream(path, volts_mv):
    path.write_text("".join(f"{v:.4f}\n" for v in volts_mv))
    return path


def write_symbols(path, symbols):
    path.write_text("".join(f"{s}\n" for s in symbols))
    return path


def random_symbols(seed=7, count=SYMBOLS):
    return np.random.default_rng(seed).integers(0, 4, count)


def levels_for(outer_mv):
    return np.array([-outer_mv, -outer_mv / 3, outer_mv / 3, outer_mv])


def alpha_for_thd(thd_db, amplitude_mv):
    # third harmonic over fundamental of x - a*x^3 driven by a sine of peak A is (aA^2/4) / (1 - 3aA^2/4)
    thd = 10 ** (thd_db / 20)
    return 4 * thd / (1 + 3 * thd) / amplitude_mv**2


def run(harness, tmp_path, stream, dac, **plusargs):
    out = tmp_path / "codes.txt"
    trace = tmp_path / "trace.txt"
    args = [str(harness), f"+stream={stream}", f"+dac={dac}", f"+out={out}", f"+trace={trace}"]
    args += [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(args, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name.strip()] = value.strip() if name.strip() == "state" else float(value)
    codes = {}
    for line in out.read_text().splitlines():
        name, value = line.split()
        codes[name] = float(value)
    return printed, codes, np.loadtxt(trace)


def code_of(threshold_mv):
    return 64 + threshold_mv / LSB_MV


def status_word(codes, index):
    return int(codes[f"status{index}"])


def signed_byte(value):
    return value - 256 if value > 127 else value


def assert_thresholds(codes, expected_mv):
    names = ["dac_e0", "dac_e1", "dac_e2", "dac_o0", "dac_o1", "dac_o2"]
    for index, name in enumerate(names):
        ideal = code_of(expected_mv[index % 3])
        assert abs(codes[name] - ideal) <= 1.0, f"{name} = {codes[name]}, ideal {ideal:.2f}"


# CLEAN LEVELS

def test_clean_levels_settle_midway(harness, tmp_path):
    levels = levels_for(240.0)
    stream = write_stream(tmp_path / "stream.txt", levels[random_symbols()])
    dac = write_dac(tmp_path / "dac.txt")
    printed, codes, trace = run(harness, tmp_path, stream, dac)

    names = ["dac_e0", "dac_e1", "dac_e2", "dac_o0", "dac_o1", "dac_o2", "dac_err",
             "level0", "level1", "level2", "level3", "settle_words"]
    assert list(codes)[:12] == names
    assert codes["settle_words"] == printed["settle_words"]
    assert 0 < printed["settle_words"] <= SETTLE_LIMIT_WORDS
    assert_thresholds(codes, [-160.0, 0.0, 160.0])
    for k in range(4):
        assert abs(codes[f"level{k}"] - code_of(levels[k])) <= 1.0
    assert trace.shape[1] == 8
    assert np.all(np.diff(trace[:, 0]) == 64)


def test_levels_follow_slicer_offsets_and_gain(harness, tmp_path):
    levels = levels_for(240.0)
    stream = write_stream(tmp_path / "stream.txt", levels[random_symbols()])
    dac = write_dac(tmp_path / "dac.txt", lsb_mv=6.0)
    offsets = {"offset_e0": 12.0, "offset_e2": -12.0, "offset_o0": -12.0, "offset_o2": 12.0, "offset_err": 11.0}
    printed, codes, _ = run(harness, tmp_path, stream, dac, **offsets)

    assert 0 < printed["settle_words"] <= SETTLE_LIMIT_WORDS
    assert codes["trip_e0"] == 62 and codes["trip_o0"] == 66 and codes["trip_err"] == 62
    assert codes["trip_e2"] == 66 and codes["trip_o2"] == 62 and codes["trip_e1"] == 64
    for name, expected in [("threshold0_mv", -160.0), ("threshold1_mv", 0.0), ("threshold2_mv", 160.0),
                           ("odd_threshold0_mv", -160.0), ("odd_threshold1_mv", 0.0), ("odd_threshold2_mv", 160.0)]:
        assert abs(printed[name] - expected) <= 6.0, f"{name} = {printed[name]}"


def test_noise_is_seeded(harness, tmp_path):
    levels = levels_for(240.0)
    stream = write_stream(tmp_path / "stream.txt", levels[random_symbols()])
    dac = write_dac(tmp_path / "dac.txt")
    first, codes_first, _ = run(harness, tmp_path, stream, dac, noise_mv=3, words=16000)
    second, codes_second, _ = run(harness, tmp_path, stream, dac, noise_mv=3, words=16000)
    assert first == second and codes_first == codes_second
    assert 0 < first["settle_words"] <= SETTLE_LIMIT_WORDS
    assert_thresholds(codes_first, [-160.0, 0.0, 160.0])


# FIRST POST-CURSOR

@pytest.mark.parametrize("mirror", [0, 1])
def test_first_postcursor_thresholds(harness, tmp_path, mirror):
    # v = h0*a[n] + h1*a[n-1] with h1/h0 = 0.1: the eye centres are h0 times the midpoints of the symbols
    h0, h1 = 1.0, 0.1
    levels = levels_for(240.0)
    amplitude = levels[random_symbols()]
    volts = h0 * amplitude + h1 * np.roll(amplitude, 1)
    stream = write_stream(tmp_path / "stream.txt", volts)
    dac = write_dac(tmp_path / "dac.txt")
    printed, codes, _ = run(harness, tmp_path, stream, dac, mirror=mirror)

    assert 0 < printed["settle_words"] <= SETTLE_LIMIT_WORDS
    assert_thresholds(codes, [-160.0 * h0, 0.0, 160.0 * h0])


@pytest.mark.parametrize("mirror", [0, 1])
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_averaged_thresholds_over_seeds(harness, tmp_path, mirror, seed):
    h0, h1 = 1.0, 0.1
    amplitude = levels_for(240.0)[random_symbols()]
    stream = write_stream(tmp_path / "stream.txt", h0 * amplitude + h1 * np.roll(amplitude, 1))
    dac = write_dac(tmp_path / "dac.txt")
    printed, codes, _ = run(harness, tmp_path, stream, dac, mirror=mirror, noise_mv=3, seed=seed)

    assert 0 < printed["settle_words"] <= SETTLE_LIMIT_WORDS
    assert_thresholds(codes, [-160.0, 0.0, 160.0])


# QUANTILE LOOPS

def test_gain_spread_drops_out_on_both_phases(harness, tmp_path):
    # Without the quantile loops the 1.1 gain of e2 alone puts its threshold 12 mV (2.2 LSB) high.
    symbols = random_symbols()
    stream = write_stream(tmp_path / "stream.txt", levels_for(240.0)[symbols])
    labels = write_symbols(tmp_path / "symbols.txt", symbols)
    dac = write_dac(tmp_path / "dac.txt")
    gains = {"gain_e0": 0.9, "gain_e1": 1.1, "gain_e2": 1.1, "gain_o0": 1.1, "gain_o1": 0.9, "gain_o2": 0.9,
             "gain_err": 1.05, "offset_e2": 5.0, "offset_o1": -6.0}
    printed, codes, _ = run(harness, tmp_path, stream, dac, noise_mv=3, symbols=labels, **gains)

    assert 0 < printed["settle_words"] <= SETTLE_LIMIT_WORDS
    assert printed["run_symbols"] > 0 and printed["run_symbol_errors"] == 0
    expected = [-160.0, 0.0, 160.0]
    for phase, prefix in enumerate(["threshold", "odd_threshold"]):
        for t in range(3):
            gain = gains[f"gain_{'eo'[phase]}{t}"]
            error = printed[f"{prefix}{t}_mv"] - expected[t]
            assert abs(error) <= gain * LSB_MV, f"{prefix}{t}_mv off by {error:.2f} mV"

    # each data code is its slicer's quantile midpoint rounded, and the offsets show the gains
    for name in ["e0", "e1", "e2", "o0", "o1", "o2"]:
        assert abs(codes[f"quantile_{name}"] - codes[f"dac_{name}"]) <= 0.5
    assert codes["offset_e2"] < -1.0 and codes["offset_o2"] > 1.0


def test_quantile_midpoints_on_ideal_slicers(harness, tmp_path):
    # Noiseless levels at -240, -80, 80 and 240 mV lie between codes, so each quantile code sits on the
    # boundary between the two codes around its level, and each data code is the nearest code to the
    # midpoint of its two boundaries.
    stream = write_stream(tmp_path / "stream.txt", levels_for(240.0)[random_symbols()])
    dac = write_dac(tmp_path / "dac.txt")
    printed, codes, _ = run(harness, tmp_path, stream, dac)

    assert printed["state"] == "RUN"
    boundaries = [19.5, 49.5, 78.5, 108.5]
    for s in range(6):
        t = s % 3
        name = f"{'eo'[s // 3]}{t}"
        midpoint = (boundaries[t] + boundaries[t + 1]) / 2
        assert codes[f"quantile_{name}"] == pytest.approx(midpoint, abs=0.5)
        assert abs(codes[f"dac_{name}"] - midpoint) <= 0.5
        assert abs(codes[f"offset_{name}"]) <= 0.5


@pytest.mark.parametrize("seed", [1, 2])
def test_large_postcursor_on_prbs7(harness, tmp_path, seed):
    # h1/h0 = 0.25 on two replayed PRBS7 periods in normal mode. A level's samples form four clusters
    # 37 mV apart in the middle, so only the split populations give its centre, and a quantile loop that
    # drops votes after its steps reads up to 2 LSB off on such a short pattern.
    h0, h1 = 1.0, 0.25
    symbols = np.array(prbs7_symbols(254))
    amplitude = levels_for(220.0)[symbols]
    stream = write_stream(tmp_path / "stream.txt", h0 * amplitude + h1 * np.roll(amplitude, 1))
    labels = write_symbols(tmp_path / "symbols.txt", symbols)
    dac = write_dac(tmp_path / "dac.txt")
    printed, codes, _ = run(harness, tmp_path, stream, dac, noise_mv=3, seed=seed, words=30000, symbols=labels)

    assert 0 < printed["settle_words"] <= SETTLE_LIMIT_WORDS
    assert printed["run_symbols"] > 0 and printed["run_symbol_errors"] == 0
    expected = [-440.0 / 3, 0.0, 440.0 / 3]
    for s in range(6):
        midpoint = codes[f"quantile_{'eo'[s // 3]}{s % 3}"]
        assert abs(midpoint - code_of(expected[s % 3])) <= 0.5, f"slicer {s} quantile midpoint {midpoint}"
    assert_thresholds(codes, expected)
    for k, level in enumerate(levels_for(220.0)):
        assert abs(codes[f"level{k}"] - code_of(level)) <= 1.5, f"level{k} = {codes[f'level{k}']}"


# RUN

@pytest.mark.parametrize("scale", [0.85, 1.15])
def test_thresholds_follow_drift_in_run(harness, tmp_path, scale):
    symbols = random_symbols()
    stream = write_stream(tmp_path / "stream.txt", levels_for(240.0)[symbols])
    labels = write_symbols(tmp_path / "symbols.txt", symbols)
    dac = write_dac(tmp_path / "dac.txt")
    printed, codes, _ = run(harness, tmp_path, stream, dac, noise_mv=3, words=40000, symbols=labels,
                            drift_from=20000, drift_words=10000, drift_scale=scale)

    assert 0 < printed["settle_words"] < 20000
    assert printed["state"] == "RUN"
    assert printed["rewrites"] >= 2
    assert printed["run_symbol_errors"] == 0
    # a code may lag its midpoint by the 3/4 LSB band plus the rounding
    for index, name in enumerate(["dac_e0", "dac_e1", "dac_e2", "dac_o0", "dac_o1", "dac_o2"]):
        ideal = code_of(scale * [-160.0, 0.0, 160.0][index % 3])
        assert abs(codes[name] - ideal) <= 1.25, f"{name} = {codes[name]}, ideal {ideal:.2f}"


@pytest.mark.parametrize("mirror", [0, 1])
def test_idle_line_in_run_holds_thresholds(harness, tmp_path, mirror):
    # Slow-corner levels at THD -20 dB: an upper threshold dragged down by the idle line gives errors on resume.
    symbols = random_symbols()
    levels = levels_for(220.0)
    compressed = levels - alpha_for_thd(-20.0, 220.0) * levels**3
    stream = write_stream(tmp_path / "stream.txt", compressed[symbols])
    labels = write_symbols(tmp_path / "symbols.txt", symbols)
    dac = write_dac(tmp_path / "dac.txt")
    held, held_codes, _ = run(harness, tmp_path, stream, dac, noise_mv=3, words=20000, mirror=mirror)
    printed, codes, trace = run(harness, tmp_path, stream, dac, noise_mv=3, words=40000, mirror=mirror,
                                symbols=labels, idle_from=20000, idle_words=4000)

    assert held["state"] == "RUN"
    assert printed["restores"] > 0
    assert printed["run_symbol_errors"] == 0 and printed["run_symbols"] > 100000
    idle = trace[(trace[:, 0] > 20000) & (trace[:, 0] < 24000)]
    assert np.all(np.abs(idle[:, 7] - held["threshold2_mv"]) < 0.01)
    for name in ["dac_e0", "dac_e1", "dac_e2", "dac_o0", "dac_o1", "dac_o2"]:
        assert abs(codes[name] - held_codes[name]) <= 1


# EXIT AND TIME-OUT

def test_exit_waits_for_the_checker(harness, tmp_path):
    stream = write_stream(tmp_path / "stream.txt", levels_for(240.0)[random_symbols()])
    dac = write_dac(tmp_path / "dac.txt")
    early, _, _ = run(harness, tmp_path, stream, dac)
    late, codes, _ = run(harness, tmp_path, stream, dac, checker_from=15000)

    assert early["settle_words"] < 15000
    assert 15000 <= late["settle_words"] <= 15000 + 2
    assert late["dut_settle_words"] == pytest.approx(late["settle_words"], abs=2)
    assert status_word(codes, 4) & 0xF == 0xF


def test_one_level_stream_fails_with_codes_held(harness, tmp_path):
    stream = write_stream(tmp_path / "stream.txt", np.full(SYMBOLS, 240.0))
    dac = write_dac(tmp_path / "dac.txt")
    first, first_codes, _ = run(harness, tmp_path, stream, dac, words=61000)
    later, later_codes, _ = run(harness, tmp_path, stream, dac, words=70000)

    for printed in (first, later):
        assert printed["state"] == "FAIL"
        assert printed["settle_words"] == -1
        assert printed["track_timeout"] == 1 and printed["attempts"] == 2
    assert first_codes == later_codes


# COMPRESSION

def test_thd_mapping():
    assert alpha_for_thd(-20.0, 220.0) * 220.0**2 == pytest.approx(0.308, abs=5e-4)


@pytest.mark.parametrize("outer, thd_db", [(240.0, -20.0), (220.0, -20.0), (220.0, -15.0)])
def test_compressed_levels_settle_midway(harness, tmp_path, outer, thd_db):
    levels = levels_for(outer)
    compressed = levels - alpha_for_thd(thd_db, outer) * levels**3
    stream = write_stream(tmp_path / "stream.txt", compressed[random_symbols()])
    dac = write_dac(tmp_path / "dac.txt")
    printed, codes, _ = run(harness, tmp_path, stream, dac, noise_mv=3)

    expected = (compressed[:-1] + compressed[1:]) / 2
    if (outer, thd_db) == (240.0, -20.0):
        assert expected[2] == pytest.approx(121.7, abs=0.1)
    assert 0 < printed["settle_words"] <= SETTLE_LIMIT_WORDS
    assert_thresholds(codes, expected)


@pytest.mark.parametrize("thd_db", [-20.0, -15.0])
def test_start_at_dac_end_codes(harness, tmp_path, thd_db):
    # Slow-corner levels started from the end codes: the tracking must converge or give up, never settle
    # with a level that was not fed.
    outer = 220.0
    levels = levels_for(outer)
    compressed = levels - alpha_for_thd(thd_db, outer) * levels**3
    stream = write_stream(tmp_path / "stream.txt", compressed[random_symbols()])
    dac = write_dac(tmp_path / "dac.txt")
    printed, codes, _ = run(harness, tmp_path, stream, dac, outer=64, inner=31, noise_mv=3)

    if printed["settle_words"] > 0:
        assert_thresholds(codes, (compressed[:-1] + compressed[1:]) / 2)
    else:
        assert printed["track_timeout"] == 1
        assert printed["attempts"] == 2


# STARVED INNER LOOP

def test_fast_corner_inner_levels_are_fed(harness, tmp_path):
    # The starting lower threshold (-57 mV) sits above every level-1 sample at -103 mV
    levels = np.array([-310.0, -103.0, 103.0, 310.0])
    symbols = random_symbols()
    distortion = np.random.default_rng(11).uniform(-10.0, 10.0, symbols.size)
    stream = write_stream(tmp_path / "stream.txt", levels[symbols] + distortion)
    dac = write_dac(tmp_path / "dac.txt")
    printed, codes, trace = run(harness, tmp_path, stream, dac)

    # level 1 is still at its start value after its first dwell, so the starved path was taken
    after_first_rotation = trace[trace[:, 0] == 1024][0]
    assert after_first_rotation[2] == pytest.approx(-6 * LSB_MV, abs=0.1)
    assert after_first_rotation[5] > -103.0 + 10.0
    assert 0 < printed["settle_words"] <= SETTLE_LIMIT_WORDS
    assert_thresholds(codes, [-206.5, 0.0, 206.5])
    for k in range(4):
        assert abs(codes[f"level{k}"] - code_of(levels[k])) <= 1.0


# BAD INPUTS

def test_missing_stream_fails(harness, tmp_path):
    dac = write_dac(tmp_path / "dac.txt")
    result = subprocess.run([str(harness), f"+stream={tmp_path / 'none.txt'}", f"+dac={dac}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "settle_words" not in result.stdout


def test_garbled_inputs_fail(harness, tmp_path):
    levels = levels_for(240.0)
    stream = write_stream(tmp_path / "stream.txt", levels[random_symbols()])
    dac = write_dac(tmp_path / "dac.txt")

    short_dac = tmp_path / "short_dac.txt"
    short_dac.write_text("".join(dac.read_text().splitlines(keepends=True)[:127]))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("12.5\n-80.0\nabc\n" + stream.read_text())

    for stream_file, dac_file in [(stream, short_dac), (garbled, dac)]:
        result = subprocess.run([str(harness), f"+stream={stream_file}", f"+dac={dac_file}"],
                                capture_output=True, text=True, timeout=60)
        assert result.returncode != 0


def test_bad_symbol_file_fails(harness, tmp_path):
    symbols = random_symbols()
    stream = write_stream(tmp_path / "stream.txt", levels_for(240.0)[symbols])
    dac = write_dac(tmp_path / "dac.txt")
    short = write_symbols(tmp_path / "short.txt", symbols[:-1])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0\n3\n7\n" + "".join(f"{s}\n" for s in symbols[3:]))

    for labels in (short, garbled, tmp_path / "none.txt"):
        result = subprocess.run([str(harness), f"+stream={stream}", f"+dac={dac}", f"+symbols={labels}"],
                                capture_output=True, text=True, timeout=60)
        assert result.returncode != 0
        assert "settle_words" not in result.stdout
