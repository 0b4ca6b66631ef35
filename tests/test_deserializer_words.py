import numpy as np
import pytest

import deserializer_words as words

VDD = 1.2
EDGE = 40e-12
STEP = 2e-12
STOP = 44e-9

# Gray pair (msb, lsb) of each slicer code t2 t1 t0, non-thermometer codes included
GRAY = {(0, 0, 0): (0, 0), (0, 0, 1): (0, 1), (0, 1, 1): (1, 1), (1, 1, 1): (1, 0),
        (0, 1, 0): (1, 0), (1, 0, 0): (0, 1), (1, 0, 1): (0, 0), (1, 1, 0): (1, 1)}


def ramp(time, events, start=0):
    """Logic waveform with linear edges of EDGE centred on each event (time, level)."""
    value = np.full_like(time, start * VDD)
    level = start
    for moment, new in events:
        value += (new - level) * VDD * np.clip((time - moment + EDGE / 2) / EDGE, 0, 1)
        level = new
    return value


def clock(time, first_rise, period, high):
    rises = np.arange(first_rise, STOP, period)
    events = []
    for rise in rises:
        events += [(rise, 1), (rise + high, 0)]
    return ramp(time, events), rises


def stream(count, seed):
    generator = np.random.default_rng(seed)
    return generator.integers(0, 2, size=(count, 4))


def bench(latency=4, delay_even=250e-12, delay_odd=250e-12, swap_at=None):
    """Waveforms of a deserializer that behaves as specified, with the given latency and output delays."""
    time = np.arange(0, STOP, STEP)
    waves = {"time": time}
    waves["ck_even"], even_edges = clock(time, 1e-9, 1e-9, 0.5e-9)
    waves["ck_odd"], odd_edges = clock(time, 1.5e-9, 1e-9, 0.5e-9)
    even = stream(len(even_edges), 1)
    odd = stream(len(odd_edges), 2)
    for bit in range(4):
        waves[f"q_even{bit}"] = ramp(time, [(edge + 0.2e-9, int(even[k, bit])) for k, edge in enumerate(even_edges)])
    for bit in range(3):
        waves[f"q_odd{bit}"] = ramp(time, [(edge + 0.2e-9, int(odd[k, bit])) for k, edge in enumerate(odd_edges)])

    falls = even_edges[2::4] + 0.3e-9
    clk = []
    for fall in falls:
        clk += [(fall, 0), (fall + 2e-9, 1)]
    waves["clk250"] = ramp(time, clk, start=1)

    bits = {name: [] for name in words.WORD_BITS + words.ERROR_BITS}
    for number, fall in enumerate(falls):
        oldest = (2 + 4 * number) - latency
        if oldest < 0 or oldest + 3 >= len(even):
            continue
        pairs = []
        for step in range(4):
            e, o = even[oldest + step], odd[oldest + step]
            pairs += list(GRAY[(e[2], e[1], e[0])]) + list(GRAY[(o[2], o[1], o[0])])
        if swap_at == number:
            pairs[0], pairs[1] = pairs[1], pairs[0]
        for index, name in enumerate(words.WORD_BITS):
            delay = delay_even if (index // 2) % 2 == 0 else delay_odd
            bits[name].append((fall + delay, pairs[index]))
        for step, name in enumerate(words.ERROR_BITS):
            bits[name].append((fall + delay_even, int(even[oldest + step, 3])))
    for name, events in bits.items():
        waves[name] = ramp(time, events)
    return waves


def test_clean_words_have_no_error_and_every_code():
    figures = words.check(bench())
    assert figures["word_errors"] == 0
    assert figures["words_checked"] == 9
    assert figures["codes_even"] == 8 and figures["codes_odd"] == 8


def test_known_delay():
    figures = words.check(bench(delay_even=250e-12, delay_odd=250e-12))
    assert figures["word_delay_min_ps"] == pytest.approx(250, abs=2)
    assert figures["word_delay_max_ps"] == pytest.approx(250, abs=2)


@pytest.mark.parametrize("even, odd", [(200e-12, 450e-12), (450e-12, 200e-12)])
def test_unequal_delays_in_both_orders(even, odd):
    figures = words.check(bench(delay_even=even, delay_odd=odd))
    assert figures["word_delay_min_ps"] == pytest.approx(200, abs=2)
    assert figures["word_delay_max_ps"] == pytest.approx(450, abs=2)


def test_swapped_gray_bits_count_two_errors():
    clean = bench()
    number = next(n for n in range(3, 10) if not np.array_equal(clean["word15"], bench(swap_at=n)["word15"]))
    assert words.check(bench(swap_at=number))["word_errors"] == 2


@pytest.mark.parametrize("latency", [3, 5])
def test_one_symbol_slip_is_caught(latency):
    assert words.check(bench(latency=latency))["word_errors"] > 10


def test_late_word_shows_in_delay_not_as_a_pass():
    figures = words.check(bench(delay_even=2.3e-9, delay_odd=2.3e-9))
    assert figures["word_errors"] > 0


def test_missing_column_fails():
    waves = bench()
    del waves["err2"]
    with pytest.raises(words.WaveformError):
        words.check(waves)


def test_unsettled_input_fails():
    waves = bench()
    waves["q_even1"] = np.full_like(waves["time"], VDD / 2)
    with pytest.raises(words.WaveformError):
        words.check(waves)


def test_file_round_trip_and_garbled_files(tmp_path):
    waves = bench()
    names = ["time"] + words.COLUMNS
    table = np.column_stack([waves[name] for name in names])[::5]
    good = tmp_path / "deserializer_waves.txt"
    good.write_text(" ".join(["time"] + [f"v({name})" for name in words.COLUMNS]) + "\n"
                    + "\n".join(" ".join(f"{x:.7e}" for x in row) for row in table) + "\n")
    assert words.main(["deserializer_words", str(tmp_path)]) == 0

    text = good.read_text().splitlines()
    (tmp_path / "deserializer_waves.txt").write_text("\n".join(text[:50] + ["1.0 nan"]) + "\n")
    assert words.main(["deserializer_words", str(tmp_path)]) == 1

    (tmp_path / "deserializer_waves.txt").unlink()
    assert words.main(["deserializer_words", str(tmp_path)]) == 1
