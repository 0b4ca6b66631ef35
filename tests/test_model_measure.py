import numpy as np
import pytest

from measure import (compare_symbols, energy_per_bit_pj, main, parse_word, read_supply, read_words,
                     word_symbols, words_to_symbols)
from prbs import prbs7_symbols

GRAY = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}


def pack(symbols):
    words = []
    for start in range(0, len(symbols) - 7, 8):
        word = 0
        for level in symbols[start:start + 8]:
            msb, lsb = GRAY[level]
            word = (word << 2) | (msb << 1) | lsb
        words.append(word)
    return words


def test_word_order_and_gray():
    # 10 00 01 11 00 00 00 00: oldest symbol in word[15:14]
    assert word_symbols(0x8700) == [3, 0, 1, 2, 0, 0, 0, 0]
    assert word_symbols(parse_word("1000011100000000")) == [3, 0, 1, 2, 0, 0, 0, 0]
    assert word_symbols(parse_word("0x0001")) == [0, 0, 0, 0, 0, 0, 0, 1]


def test_one_planted_error_at_a_lag():
    sent = prbs7_symbols(400)
    received = list(sent[5:5 + 320])
    received[100] = (received[100] + 1) % 4
    decoded = words_to_symbols(pack(received))
    result = compare_symbols(decoded, sent, skip=16, count=256)
    assert (result.errors, result.symbols, result.lag) == (1, 256, 5)

    # the same error outside the window is not counted
    assert compare_symbols(decoded, sent, skip=104, count=200).errors == 0


def test_negative_lag():
    sent = prbs7_symbols(300)
    received = [0, 0, 0] + list(sent[:250])
    result = compare_symbols(received, sent, skip=8, count=200)
    assert (result.errors, result.lag) == (0, -3)


def test_window_past_the_data_fails():
    sent = prbs7_symbols(300)
    with pytest.raises(ValueError):
        compare_symbols(sent[:100], sent, skip=16, count=256)


def test_garbled_words_fail(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("0x8700\n0x1ffff\n")
    with pytest.raises(ValueError):
        read_words(path)
    path.write_text("0x8700\nzz\n")
    with pytest.raises(ValueError):
        read_words(path)
    with pytest.raises(FileNotFoundError):
        read_words(tmp_path / "none.txt")


def test_energy_of_constant_current():
    # 10 mA at 1.2 V over 10 ns is 120 pJ for 40 bits
    time_s = np.linspace(0.0, 20e-9, 2001)
    energy = energy_per_bit_pj(time_s, np.full_like(time_s, 10e-3), np.full_like(time_s, 1.2), 5e-9, 15e-9)
    assert energy == pytest.approx(3.0, rel=1e-9)


def test_energy_window_edges():
    # 20 mA only in the first half of the window: half the constant-current answer
    time_s = np.array([0.0, 1e-9, 6e-9, 6.000001e-9, 20e-9])
    current = np.array([20e-3, 20e-3, 20e-3, 0.0, 0.0])
    energy = energy_per_bit_pj(time_s, current, np.full(5, 1.0), 1e-9, 11e-9)
    assert energy == pytest.approx(20e-3 * 5e-9 / 40 * 1e12, rel=1e-4)


def test_ngspice_supply_sign(tmp_path):
    path = tmp_path / "supply.txt"
    time_s = np.linspace(0.0, 10e-9, 11)
    rows = np.c_[time_s, np.full(11, -5e-3), time_s, np.full(11, 1.2)]
    np.savetxt(path, rows)
    time_s, current, voltage = read_supply(path)
    assert energy_per_bit_pj(time_s, current, voltage, 0.0, 10e-9) == pytest.approx(1.5)

    rows[:, 1] *= -1
    np.savetxt(path, rows)
    time_s, current, voltage = read_supply(path)
    with pytest.raises(ValueError, match="sign"):
        energy_per_bit_pj(time_s, current, voltage, 0.0, 10e-9)


def test_cli_compare_and_failures(tmp_path, capsys):
    sent = prbs7_symbols(400)
    (tmp_path / "sent.txt").write_text("".join(f"{level}\n" for level in sent))
    received = list(sent[2:2 + 320])
    received[50] = 3 - received[50]
    (tmp_path / "words.txt").write_text("".join(f"{word:016b}\n" for word in pack(received)))
    args = ["compare", "--words", str(tmp_path / "words.txt"), "--sent", str(tmp_path / "sent.txt"),
            "--skip", "48", "--count", "256"]
    assert main(args) == 0
    printed = capsys.readouterr().out
    assert "symbol_errors = 1\n" in printed and "symbols = 256\n" in printed and "symbol_lag = 2\n" in printed

    args[2] = str(tmp_path / "none.txt")
    assert main(args) == 1
    assert main(["energy", "--supply", str(tmp_path / "sent.txt"), "--start", "0", "--stop", "1e-9"]) == 1
