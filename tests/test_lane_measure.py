import numpy as np
import pytest

import lane_measure
from prbs import gray_encode, prbs7_symbols

VDD = 1.2


def digital_table(words, errors, period=4e-9, step=50e-12):
    """clk250 rising at k*period + period/2, bits changing at k*period (the falling edge)."""
    time = np.arange(0, period * len(words), step)
    clock = np.where((time % period) >= period / 2, VDD, 0.0)
    columns = [time, clock]
    slot = np.minimum((time // period).astype(int), len(words) - 1)
    for bit in range(15, -1, -1):
        columns.append(VDD * ((np.array(words)[slot] >> bit) & 1))
    for bit in range(4):
        columns.append(VDD * np.array(errors)[slot][:, bit])
    return np.column_stack(columns)


def word_of(levels):
    word = 0
    for level in levels:
        msb, lsb = gray_encode(level)
        word = (word << 2) | (msb << 1) | lsb
    return word


def test_rising_edges_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    clock = np.array([0.0, 0.4, 1.2, 1.2, 0.0])
    assert lane_measure.rising_edges(time, clock, 0.6) == pytest.approx([1.25])


def test_words_taken_at_rising_edge_oldest_symbol_first():
    words = [0x8001, 0x1234, 0xFFFE]
    errors = [[1, 0, 0, 0], [0, 0, 0, 1], [0, 1, 1, 0]]
    _, taken, flags = lane_measure.sample_words(digital_table(words, errors), VDD)
    assert taken == words
    assert [list(map(int, flag)) for flag in flags] == errors


def test_words_need_a_clock():
    table = digital_table([1, 2, 3], [[0] * 4] * 3)
    table[:, 1] = 0.0
    with pytest.raises(ValueError, match="clk250"):
        lane_measure.sample_words(table, VDD)


def test_words_need_every_column():
    table = digital_table([1, 2, 3], [[0] * 4] * 3)
    with pytest.raises(ValueError, match="columns"):
        lane_measure.sample_words(table[:, :-1], VDD)


def test_compare_window_counts_only_inside():
    sent = prbs7_symbols(304)
    lag = 6
    received = list(sent[lag:lag + 280])
    received[10] = (received[10] + 1) % 4          # sent symbol 16, before the window
    received[100] = (received[100] + 2) % 4        # sent symbol 106, inside
    result = lane_measure.compare_window(received, sent, lead=48, compared=200)
    assert result.lag == lag
    assert result.errors == 1
    assert result.symbols == 200


def test_compare_window_must_be_covered():
    sent = prbs7_symbols(304)
    with pytest.raises(ValueError, match="cover"):
        lane_measure.compare_window(list(sent[40:300]), sent, lead=48, compared=256)


def test_main_fails_on_missing_files(tmp_path, capsys):
    code = lane_measure.main(["--analog", str(tmp_path / "a"), "--digital", str(tmp_path / "d"),
                              "--symbols", str(tmp_path / "s"), "--start-ps", "1000", "--lead", "48",
                              "--compared", "256", "--model-eye-mv", "100"])
    assert code == 1
    assert "symbol_errors" not in capsys.readouterr().out
