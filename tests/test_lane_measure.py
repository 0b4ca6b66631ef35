from types import SimpleNamespace

import numpy as np
import pytest

import lane_measure
from measure import Comparison
from prbs import gray_encode, prbs7_symbols

VDD = 1.2
LEVELS_MV = np.array([-150.0, -50.0, 50.0, 150.0])
PLACED = ["--model-eye-placed-mv", "100", "--placed-even-ps", "550", "--placed-odd-ps", "550"]


def capture_table(words, errors, period=4e-9, step=50e-12, clock_to_q=300e-12):
    """clk250 rising at k*period + period/2; flop outputs take word k clock_to_q after rising edge k."""
    time = np.arange(0, period * (len(words) + 1), step)
    clock = np.where((time % period) >= period / 2, VDD, 0.0)
    taken = np.floor((time - period / 2 - clock_to_q) / period).astype(int)
    slot = np.clip(taken, 0, len(words) - 1)
    valid = taken >= 0
    columns = [time, clock]
    for bit in range(15, -1, -1):
        columns.append(VDD * valid * ((np.array(words)[slot] >> bit) & 1))
    for bit in range(4):
        columns.append(VDD * valid * np.array(errors)[slot][:, bit])
    return np.column_stack(columns)


def word_of(levels):
    word = 0
    for level in levels:
        msb, lsb = gray_encode(level)
        word = (word << 2) | (msb << 1) | lsb
    return word


def test_crossings_interpolated_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    clock = np.array([0.0, 0.4, 1.2, 1.2, 0.0])
    assert lane_measure.crossings(time, clock, 0.6) == pytest.approx([1.25])
    assert lane_measure.crossings(time, clock, 0.6, rising=False) == pytest.approx([3.5])


def test_words_read_from_the_flops_oldest_symbol_first():
    words = [0x8001, 0x1234, 0xFFFE]
    errors = [[1, 0, 0, 0], [0, 0, 0, 1], [0, 1, 1, 0]]
    _, taken, flags = lane_measure.captured_words(capture_table(words, errors), VDD)
    assert taken == words
    assert [list(map(int, flag)) for flag in flags] == errors


def test_words_read_after_the_edge_not_before():
    # The flop output still holds the previous word at the rising edge itself.
    words = [0x0000, 0xFFFF, 0x0000, 0xFFFF]
    _, taken, _ = lane_measure.captured_words(capture_table(words, [[0] * 4] * 4, clock_to_q=900e-12), VDD)
    assert taken == words


def test_words_need_a_clock():
    table = capture_table([1, 2, 3], [[0] * 4] * 3)
    table[:, 1] = 0.0
    with pytest.raises(ValueError, match="clk250"):
        lane_measure.captured_words(table, VDD)


def test_words_need_every_column():
    table = capture_table([1, 2, 3], [[0] * 4] * 3)
    with pytest.raises(ValueError, match="columns"):
        lane_measure.captured_words(table[:, :-1], VDD)


def test_symbols_from_captured_words_follow_the_gray_code():
    sent = prbs7_symbols(24)
    words = [word_of(sent[8 * k:8 * k + 8]) for k in range(3)]
    _, taken, _ = lane_measure.captured_words(capture_table(words, [[0] * 4] * 3), VDD)
    assert lane_measure.words_to_symbols(taken) == sent


def test_compare_window_counts_only_inside():
    sent = prbs7_symbols(180)
    lag = 6
    received = list(sent[lag:lag + 170])
    received[2] = (received[2] + 1) % 4            # sent symbol 8, before the window
    received[100] = (received[100] + 2) % 4        # sent symbol 106, inside
    result = lane_measure.compare_window(received, sent, lead=12, compared=128)
    assert result.lag == lag
    assert result.errors == 1
    assert result.symbols == 128


def test_compare_window_must_be_covered():
    sent = prbs7_symbols(180)
    with pytest.raises(ValueError, match="cover"):
        lane_measure.compare_window(list(sent[40:100]), sent, lead=12, compared=128)


def test_compare_window_needs_the_symbols_sent():
    with pytest.raises(ValueError, match="sent"):
        lane_measure.compare_window(prbs7_symbols(200), prbs7_symbols(100), lead=12, compared=128)


def eye(height, width):
    return SimpleNamespace(height_mv=height, width_ui=width, center_ps=700.0)


@pytest.mark.parametrize("order", [0, 1])
def test_windows_combine_errors_energy_and_worst_eye(order):
    windows = [(Comparison(1, 128, 3), 3.0, eye(80.0, 0.5), None), (Comparison(2, 128, 5), 4.0, eye(60.0, 0.6), None)]
    if order:
        windows.reverse()
    errors, symbols, energy, worst, width = lane_measure.combine(windows)
    assert (errors, symbols) == (3, 256)
    assert energy == pytest.approx(3.5)
    assert worst.height_mv == 60.0
    assert width == 0.5


def test_main_fails_on_missing_files(tmp_path, capsys):
    code = lane_measure.main(["--window", str(tmp_path / "a"), str(tmp_path / "d"), str(tmp_path / "s"),
                              "--start-ps", "1000", "--lead", "12", "--compared", "128", "--model-eye-mv", "100",
                              *PLACED])
    assert code == 1
    assert "symbol_errors" not in capsys.readouterr().out


def slicer_input(time, sent, latency_ps, start_ps, ramp_ps=0.0, dips=()):
    """Each sent level held for its UI after latency_ps, with linear ramps of ramp_ps between levels. Each dip
    (first instant, depth) scales the input by 1 - depth in a Gaussian of 15 ps sigma, once a clock period."""
    if ramp_ps == 0:
        slot = np.floor((time - start_ps - latency_ps) / 500.0).astype(int)
        volts = np.where((slot >= 0) & (slot < len(sent)), LEVELS_MV[np.array(sent)[np.clip(slot, 0, len(sent) - 1)]], 0.0)
    else:
        bounds = start_ps + latency_ps + 500.0 * np.arange(len(sent) + 1)
        levels = np.concatenate(([0.0], LEVELS_MV[np.array(sent)], [0.0]))
        points = np.column_stack([bounds - ramp_ps / 2, bounds + ramp_ps / 2]).ravel()
        values = np.column_stack([levels[:-1], levels[1:]]).ravel()
        volts = np.interp(time, points, values)
    for first, depth in dips:
        nearest = first + 1000.0 * np.round((time - first) / 1000.0)
        volts = volts * (1 - depth * np.exp(-0.5 * ((time - nearest) / 15.0) ** 2))
    return volts


def window_files(tmp_path, name, sent, latency_ps=4300.0, flip=None, start_ps=1000.0, ramp_ps=0.0, dips=()):
    """Records of one lane window: the slicer input from slicer_input, and the capture flops take 8 symbols
    a clk250 period, the first word holding sent symbols 0 to 7 shifted by 16 symbols."""
    time = np.arange(0.0, start_ps + 500.0 * len(sent) + 12000.0, 5.0 if dips else 10.0)
    volts = slicer_input(time, sent, latency_ps, start_ps, ramp_ps, dips)
    analog = np.column_stack([time * 1e-12, volts * 1e-3, np.full_like(time, -0.01), np.full_like(time, VDD)])
    received = [0] * 16 + list(sent)
    if flip is not None:
        received[16 + flip] = (received[16 + flip] + 1) % 4
    words = [word_of(received[8 * k:8 * k + 8]) for k in range(len(received) // 8)]
    digital = capture_table(words, [[0] * 4] * len(words))
    paths = [tmp_path / f"{name}_analog.txt", tmp_path / f"{name}_digital.txt", tmp_path / f"{name}_symbols.txt"]
    np.savetxt(paths[0], analog, header="time v i vdd", comments="")
    np.savetxt(paths[1], digital, header=" ".join(["time", "clk"] + [f"b{bit}" for bit in range(20)]), comments="")
    paths[2].write_text("".join(f"{level}\n" for level in sent))
    return [str(path) for path in paths]


def test_main_adds_up_two_windows(tmp_path, capsys):
    first = window_files(tmp_path, "window0", prbs7_symbols(160))
    second = window_files(tmp_path, "window1", prbs7_symbols(161)[1:], flip=40)
    code = lane_measure.main(["--window", *first, "--window", *second, "--start-ps", "1000", "--lead", "12",
                              "--compared", "128", "--model-eye-mv", "100", *PLACED])
    out = capsys.readouterr().out
    assert code == 0
    assert "symbol_errors = 1" in out
    assert "symbols = 256" in out
    assert "energy_pj_per_bit = 3.0000" in out
    assert "eye_height_mv = 100.00" in out


# PLACEMENT AND THE EYE AT THE PLACED PHASE
# Flat-topped eyes: 100 ps ramps, so every eye is open 400 ps and its centre is 250 ps after the latency.

def placed_run(tmp_path, capsys, placed_even, placed_odd, depth=0.06, latency_ps=4300.0, model_placed="100"):
    dips = [(1000.0 + placed_even, depth), (1500.0 + placed_odd, depth)]
    first = window_files(tmp_path, "window0", prbs7_symbols(160), latency_ps=latency_ps, ramp_ps=100.0, dips=dips)
    second = window_files(tmp_path, "window1", prbs7_symbols(288)[128:], latency_ps=latency_ps, ramp_ps=100.0,
                          dips=dips)
    code = lane_measure.main(["--window", *first, "--window", *second, "--start-ps", "1000", "--lead", "12",
                              "--compared", "128", "--model-eye-mv", "100", "--model-eye-placed-mv", model_placed,
                              "--placed-even-ps", str(placed_even), "--placed-odd-ps", str(placed_odd)])
    out = capsys.readouterr().out
    assert code == 0
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_dip_at_the_placed_phase_gives_no_placement_error(tmp_path, capsys):
    figures = placed_run(tmp_path, capsys, 550.0, 550.0)
    assert figures["placement_error_even_ps"] == pytest.approx(0.0, abs=1.0)
    assert figures["placement_error_odd_ps"] == pytest.approx(0.0, abs=1.0)
    assert figures["eye_center_even_ps"] == pytest.approx(4550.0, abs=1.0)
    # The dip takes 6 % off every eye at the placed phase, and the best phase lies beside it.
    assert figures["eye_height_placed_mv"] == pytest.approx(94.0, abs=0.5)
    assert figures["eye_height_mv"] == pytest.approx(100.0, abs=0.5)


def test_late_placement_gives_a_negative_error_of_its_size(tmp_path, capsys):
    figures = placed_run(tmp_path, capsys, 590.0, 530.0)
    assert figures["placement_error_even_ps"] == pytest.approx(-40.0, abs=1.0)
    assert figures["placement_error_odd_ps"] == pytest.approx(20.0, abs=1.0)


def test_placement_is_taken_within_half_a_clock_period():
    phases = np.arange(4050.0, 5050.0)
    heights = np.tile(np.clip(200.0 - np.abs(phases - 4550.0), -100.0, 100.0)[:, None], (1, 3))
    for placed in (550.0, -450.0, 1550.0):
        height, center, error = lane_measure.placement(phases, heights, placed)
        assert (center, error) == pytest.approx((4550.0, 0.0))
        assert height == pytest.approx(100.0)
    height, _, error = lane_measure.placement(phases, heights, 710.0)
    assert error == pytest.approx(-160.0)
    assert height == pytest.approx(40.0)


@pytest.mark.parametrize("order", [0, 1])
def test_placed_eye_is_the_worse_bank(tmp_path, capsys, order):
    # A bank placed 220 ps late samples on its eye's ramp; the other stays at its centre.
    late = (770.0, 550.0) if order else (550.0, 770.0)
    figures = placed_run(tmp_path, capsys, *late, depth=0.0)
    worse, better = ("even", "odd") if order else ("odd", "even")
    assert figures[f"eye_height_placed_{better}_mv"] == pytest.approx(100.0, abs=0.5)
    assert figures[f"eye_height_placed_{worse}_mv"] < 60.0
    assert figures["eye_height_placed_mv"] == figures[f"eye_height_placed_{worse}_mv"]


def test_model_agreement_at_the_placed_phase(tmp_path, capsys):
    figures = placed_run(tmp_path, capsys, 550.0, 550.0, model_placed="84.6")
    assert figures["model_eye_error_placed_pct"] == pytest.approx(10.0, abs=0.6)
    assert figures["model_eye_error_pct"] == pytest.approx(0.0, abs=0.6)


def test_placement_needs_an_eye_that_closes_in_the_sweep():
    phases = np.arange(4050.0, 5050.0)
    with pytest.raises(ValueError, match="half its height"):
        lane_measure.placement(phases, np.full((len(phases), 3), 100.0), 550.0)


def test_bank_eye_needs_a_window():
    with pytest.raises(ValueError, match="no window"):
        lane_measure.bank_eye([], "even", 1000.0, 12)


def test_main_needs_the_placed_phases(tmp_path):
    first = window_files(tmp_path, "window0", prbs7_symbols(160))
    with pytest.raises(SystemExit):
        lane_measure.main(["--window", *first, "--start-ps", "1000", "--lead", "12", "--compared", "128",
                           "--model-eye-mv", "100"])
