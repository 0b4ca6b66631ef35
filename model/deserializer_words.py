import os
import sys

import numpy as np

WORD_BITS = [f"word{i}" for i in range(15, -1, -1)]
ERROR_BITS = [f"err{i}" for i in range(3, -1, -1)]
EVEN_INPUTS = ["q_even0", "q_even1", "q_even2", "q_even3"]
ODD_INPUTS = ["q_odd0", "q_odd1", "q_odd2"]
CLOCKS = ["ck_even", "ck_odd", "clk250"]
COLUMNS = CLOCKS + EVEN_INPUTS + ODD_INPUTS + WORD_BITS + ERROR_BITS

LATENCY_EDGES = 4         # ck_even edges from the oldest symbol's edge to the last edge before its clk250 fall
SAMPLE_POINT = 0.7        # where a latch output is read, as a fraction of the clock period after its edge
SETTLE_S = 6e-9           # words launched before this are power-up flush
RAIL_FRACTION = 0.2       # an input read farther than this from a rail is an error in the bench


class WaveformError(ValueError):
    pass


def load(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise WaveformError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"unreadable waveform file {path}: {error}")
    names = [name.lower() for name in header]
    if len(names) != data.shape[1]:
        raise WaveformError(f"{len(names)} names for {data.shape[1]} columns")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names[1:], start=1):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        waves[name] = data[:, index]
    validate(waves)
    return waves


def validate(waves):
    missing = [name for name in ["time"] + COLUMNS if name not in waves]
    if missing:
        raise WaveformError("missing columns: " + " ".join(missing))
    if not all(np.all(np.isfinite(waves[name])) for name in ["time"] + COLUMNS):
        raise WaveformError("waveform holds NaN or inf")
    if len(waves["time"]) < 100 or np.any(np.diff(waves["time"]) <= 0):
        raise WaveformError("time column is short or not increasing")


def crossings(time, value, level, rising=None):
    """Times where value crosses level, linearly interpolated; rising=None gives both directions."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def logic(time, value, at, vdd, strict=True):
    """Logic levels at the given times. An unsettled level is an error, or -1 when not strict."""
    levels = np.interp(at, time, value)
    unsettled = np.abs(levels - vdd / 2) < (0.5 - RAIL_FRACTION) * vdd
    if strict and np.any(unsettled):
        raise WaveformError(f"level between rails at {at[unsettled][0] * 1e9:.3f} ns")
    return np.where(unsettled, -1, (levels > vdd / 2).astype(int))


def gray(t0, t1, t2):
    return t1, t0 ^ t2


def check(waves):
    validate(waves)
    time = waves["time"]
    vdd = float(np.percentile(waves["ck_even"], 99))
    if vdd < 0.5:
        raise WaveformError("ck_even never rises")
    half = vdd / 2
    even_edges = crossings(time, waves["ck_even"], half, rising=True)
    odd_edges = crossings(time, waves["ck_odd"], half, rising=True)
    falls = crossings(time, waves["clk250"], half, rising=False)
    rises = crossings(time, waves["clk250"], half, rising=True)
    if len(even_edges) < 8 or len(odd_edges) < 8 or len(falls) < 2:
        raise WaveformError("too few clock edges")
    period = float(np.median(np.diff(even_edges)))

    # SYMBOLS AS APPLIED
    even_at = even_edges + SAMPLE_POINT * period
    odd_at = odd_edges + SAMPLE_POINT * period
    even_at, odd_at = even_at[even_at < time[-1]], odd_at[odd_at < time[-1]]
    even = np.array([logic(time, waves[name], even_at, vdd) for name in EVEN_INPUTS])
    odd = np.array([logic(time, waves[name], odd_at, vdd) for name in ODD_INPUTS])

    # EXPECTED AND READ WORDS
    errors = 0
    checked = 0
    window = []
    codes_even, codes_odd = set(), set()
    for fall in falls:
        later = rises[rises > fall]
        if fall < SETTLE_S or len(later) == 0:
            continue
        oldest = int(np.searchsorted(even_edges, fall)) - 1 - LATENCY_EDGES
        first_odd = int(np.searchsorted(odd_edges, even_edges[oldest]))
        if oldest < 0 or oldest + 3 >= even.shape[1] or first_odd + 3 >= odd.shape[1]:
            continue
        expected_word = []
        expected_error = []
        for step in range(4):
            e = even[:, oldest + step]
            o = odd[:, first_odd + step]
            expected_word += list(gray(e[0], e[1], e[2])) + list(gray(o[0], o[1], o[2]))
            expected_error.append(e[3])
            codes_even.add(tuple(e[:3]))
            codes_odd.add(tuple(o[:3]))
        read = np.array([logic(time, waves[name], later[:1], vdd, strict=False)[0] for name in WORD_BITS + ERROR_BITS])
        errors += int(np.sum(read != np.array(expected_word + expected_error)))
        checked += 1
        window.append((fall, later[0]))
    if checked == 0:
        raise WaveformError("no word to check")

    # WORD DELAY FROM CLK250 FALLING
    start, stop = window[0][0] - period, window[-1][1]
    delays = []
    for name in WORD_BITS + ERROR_BITS:
        for moment in crossings(time, waves[name], half):
            if start <= moment <= stop:
                nearest = falls[np.argmin(np.abs(falls - moment))]
                delays.append(moment - nearest)
    if not delays:
        raise WaveformError("no word bit changed")
    return {
        "word_errors": errors,
        "words_checked": checked,
        "word_delay_min_ps": min(delays) * 1e12,
        "word_delay_max_ps": max(delays) * 1e12,
        "codes_even": len(codes_even),
        "codes_odd": len(codes_odd),
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = check(load(os.path.join(folder, "deserializer_waves.txt")))
    except WaveformError as error:
        print(f"deserializer_words: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
