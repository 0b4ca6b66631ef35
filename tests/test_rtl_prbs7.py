import random
import subprocess

import pytest

from conftest import ROOT
from prbs import prbs7

SOURCES = [ROOT / "rtl" / "fuspam_prbs7_check.sv", ROOT / "tests" / "rtl" / "prbs7_tb.sv"]


# HELPERS

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("prbs7") / "prbs7_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "prbs7_tb", "-P", "prbs7_tb.CLEAN_WORDS=64",
                    *map(str, SOURCES)], check=True, capture_output=True)
    return image


def prbs_words(count, skip=0):
    """Words as the lane captures them: 16 PRBS7 bits a cycle, the oldest in bit 15."""
    bits = prbs7(16 * count + skip)[skip:]
    return [int("".join(map(str, bits[16 * n:16 * n + 16])), 2) for n in range(count)]


def run(bench, tmp_path, words, clear_at=-1, preset=None):
    path = tmp_path / "words.hex"
    path.write_text("".join(f"{w:04x}\n" for w in words))
    arguments = [f"+words={path}", f"+count={len(words)}", f"+clear_at={clear_at}"]
    if preset:
        at, symbols, errors = preset
        arguments += [f"+preset_at={at}", f"+preset_symbols={symbols:x}", f"+preset_errors={errors:x}"]
    result = subprocess.run(["vvp", "-n", str(bench), *arguments], capture_output=True, text=True, check=True)
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = int(value)
    return values


def flip_symbol(words, index, symbol):
    """Gray pair of one symbol moved to the neighbouring level, as a slicer error does."""
    changed = list(words)
    changed[index] ^= 1 << (14 - 2 * symbol)
    return changed


# LOCK AND COUNTS

def test_clean_prbs7_locks_and_counts_every_symbol(bench, tmp_path):
    figures = run(bench, tmp_path, prbs_words(400, skip=37))
    assert figures["locked"] == 1
    assert figures["errors"] == 0
    assert figures["first_lock"] <= 6
    # the last locked cycle is still in the counters' input register when the bench stops
    assert figures["symbols"] == 8 * (figures["locked_cycles"] - 1)
    assert figures["locked_cycles"] >= 394


def test_clean_flag_waits_for_the_window(bench, tmp_path):
    figures = run(bench, tmp_path, prbs_words(400))
    # CLEAN_WORDS is 64 in this build, two cycles a word
    assert figures["first_clean"] - figures["first_lock"] == 128
    assert figures["clean"] == 1


def test_swapped_bit_order_never_locks(bench, tmp_path):
    words = [int(f"{w:016b}"[::-1], 2) for w in prbs_words(400)]
    figures = run(bench, tmp_path, words)
    assert figures["locked"] == 0
    assert figures["symbols"] == 0


def test_random_words_never_lock(bench, tmp_path):
    generator = random.Random(5)
    figures = run(bench, tmp_path, [generator.getrandbits(16) for _ in range(400)])
    assert figures["first_lock"] == -1
    assert figures["symbols"] == 0


# ERRORS

@pytest.mark.parametrize("flips", [[(100, 3)], [(100, 0), (180, 7), (260, 4)]])
def test_each_wrong_symbol_counts_once(bench, tmp_path, flips):
    words = prbs_words(400)
    for index, symbol in flips:
        words = flip_symbol(words, index, symbol)
    figures = run(bench, tmp_path, words)
    assert figures["errors"] == len(flips)
    assert figures["locked"] == 1
    assert figures["clean"] == 1


def test_error_inside_the_window_holds_clean_low(bench, tmp_path):
    figures = run(bench, tmp_path, flip_symbol(prbs_words(400), 340, 2))
    assert figures["errors"] == 1
    assert figures["clean"] == 0


def test_burst_drops_lock_and_relocks(bench, tmp_path):
    words = prbs_words(400)
    generator = random.Random(9)
    for index in range(150, 170):
        words[index] = generator.getrandbits(16)
    figures = run(bench, tmp_path, words)
    assert figures["locked"] == 1
    assert figures["locked_cycles"] < 400 - 20
    assert figures["errors"] >= 4


def test_clear_zeroes_both_counters(bench, tmp_path):
    words = flip_symbol(prbs_words(400), 100, 1)
    figures = run(bench, tmp_path, words, clear_at=200)
    assert figures["errors"] == 0
    assert 8 * 190 <= figures["symbols"] <= 8 * 200


# CARRY AND SATURATION
# Both counters are loaded near a boundary by the bench at word 200 of 400.

def test_carry_into_the_upper_half(bench, tmp_path):
    words = prbs_words(400)
    for index in (250, 300, 350):
        words = flip_symbol(words, index, 5)
    figures = run(bench, tmp_path, words, preset=(200, 0x0000FFF8, 0x0000FFFE))
    # 200 rising edges follow the load, and each adds the symbols of the cycle before it
    assert figures["symbols"] == 0x0000FFF8 + 8 * (400 - 200)
    assert figures["errors"] == 0x0000FFFE + 3


def test_counters_saturate(bench, tmp_path):
    words = prbs_words(400)
    for index in (250, 300, 350):
        words = flip_symbol(words, index, 5)
    figures = run(bench, tmp_path, words, preset=(200, 0xFFFFFF00, 0xFFFFFFFE))
    assert figures["symbols"] == 0xFFFFFFFF
    assert figures["errors"] == 0xFFFFFFFF


# DEAD LINE
# A lane that decides level 0 on every symbol delivers words of zeros, which satisfy the recurrence.

def test_all_zero_stream_never_locks(bench, tmp_path):
    figures = run(bench, tmp_path, [0] * 400)
    assert figures["first_lock"] == -1
    assert figures["symbols"] == 0
    assert figures["errors"] == 0


@pytest.mark.parametrize("dead_from", [120, 333])
def test_dead_line_after_lock_counts_every_symbol(bench, tmp_path, dead_from):
    words = prbs_words(dead_from) + [0] * (400 - dead_from)
    figures = run(bench, tmp_path, words)
    assert figures["first_lock"] <= 6
    assert figures["locked"] == 0
    assert figures["locked_cycles"] == dead_from - figures["first_lock"] + 1
    # the last word is still in the counters' input register when the bench stops
    assert figures["errors"] == 8 * (400 - dead_from - 1)
    assert figures["symbols"] == 8 * (400 - figures["first_lock"] - 1)


def test_dead_line_inside_a_word_counts_from_the_next_word(bench, tmp_path):
    words = prbs_words(200)
    words[150] &= 0xFF00
    words[151:] = [0] * 49
    figures = run(bench, tmp_path, words)
    assert figures["locked"] == 0
    assert 8 * (200 - 151 - 1) <= figures["errors"] <= 8 * (200 - 150 - 1)


def test_line_back_from_dead_relocks_and_keeps_counting(bench, tmp_path):
    words = prbs_words(100) + [0] * 100 + prbs_words(200, skip=11)
    figures = run(bench, tmp_path, words)
    assert figures["locked"] == 1
    assert figures["symbols"] == 8 * (400 - figures["first_lock"] - 1)
    # every dead word and every word of the new search counts, and nothing after the new lock
    assert 8 * 100 <= figures["errors"] <= 8 * 106
