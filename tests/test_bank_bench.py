import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bank.sp"
SLICERS = range(4)


def deck_lines():
    text = DECK.read_text()
    return text.split("\n")[0], text.replace("\n+", " ").split("\n")


def bank_ports():
    text = (ROOT / "spice" / "bank_even.spice").read_text().replace("\n+", " ")
    return re.search(r"(?m)^\.subckt bank_even (.*)$", text)[1].split()


def elements(lines, letter):
    return {line.split()[0].lower(): line.split()[1:] for line in lines if line[:1].lower() == letter}


# DECK SHAPE

def test_title_line():
    title, _ = deck_lines()
    assert title.strip() and title[0] not in ".*+"


def test_bank_ports_in_order():
    _, lines = deck_lines()
    calls = [line.split() for line in lines if line.lower().startswith("xbank ")]
    assert len(calls) == 1
    assert calls[0][-1] == "bank_even"
    assert calls[0][1:-1] == bank_ports()


def test_front_end_cells_from_schematic_netlists():
    _, lines = deck_lines()
    includes = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    assert "$ROOT/spice/frontend.spice" in includes
    for cell in ("termination", "ctle"):
        assert f"$ROOT/build/xschem/{cell}.spice" in includes
    frontend = (ROOT / "spice" / "frontend.spice").read_text()
    assert set(re.findall(r"(?m)^x\S+ .* (\w+)$", frontend)) == {"termination", "ctle"}


def test_no_listed_cell_defined_in_deck():
    configuration = tomllib.loads((ROOT / "signoff" / "bank_even.toml").read_text())
    _, lines = deck_lines()
    defined = {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt")}
    assert not defined & {cell.lower() for cell in configuration["library"]["cells"]}


# DRIVE

def test_trim_pins_through_register_resistance():
    _, lines = deck_lines()
    resistors = elements(lines, "r")
    for slicer in SLICERS:
        for bit in range(6):
            pin = f"trim{slicer}_{bit}"
            assert resistors[f"r{pin}"] == [f"{pin}_source", pin, "4k"]
            assert f"v{pin}" in elements(lines, "v")


def test_threshold_pairs_behind_dac_network():
    _, lines = deck_lines()
    resistors = elements(lines, "r")
    filters = elements(lines, "x")
    for slicer in SLICERS:
        for side in "pn":
            node = f"th{side}{slicer}"
            assert resistors[f"r{node}"] == [f"dac_{side}{slicer}", node, "1k"]
            assert filters[f"xfilter_{side}{slicer}"][:3] == [node, "vss", "cap_cmim"]


def test_one_clock_into_ck():
    _, lines = deck_lines()
    assert elements(lines, "r")["rclk"] == ["clock_source", "ck", "50"]
    assert "40p 40p" in " ".join(elements(lines, "v")["vclk"])


# FIGURES

def test_row_figure_printed():
    limits = tomllib.loads((ROOT / "signoff" / "bank_even.limits.toml").read_text())
    bench, name = limits["spec"][0]["figure"].split(".")
    configuration = tomllib.loads((ROOT / "signoff" / "bank_even.toml").read_text())
    assert any(entry["name"] == bench and entry["deck"] == "benches/bank.sp" for entry in configuration["bench"])
    _, lines = deck_lines()
    assert f"echo {name} = $&offset_trimmed" in [line.strip() for line in lines]


def test_every_figure_named():
    _, lines = deck_lines()
    echoed = {line.split()[1] for line in map(str.strip, lines) if line.startswith("echo ") and " = " in line}
    assert {"offset_untrimmed_mv", "offset_trimmed_mv", "threshold_gain_min", "threshold_gain_max"} <= echoed
    each = {"offset_untrimmed_mv", "offset_trimmed_mv", "trip_trimmed_mv", "trim_code", "threshold_gain"}
    assert {f"slicer{{$slicer}}_{name}" for name in each} <= echoed
    assert "foreach slicer 0 1 2 3" in [line.strip() for line in lines]


def test_each_decision_read_from_its_own_slicer():
    _, lines = deck_lines()
    reads = [line.strip() for line in lines if "v(xbank.outp" in line and "decisions[" in line]
    for slicer in SLICERS:
        line = f"let decisions[{slicer}] = {{$result}}.v(xbank.outp{slicer})[last] - {{$result}}.v(xbank.outn{slicer})[last]"
        assert reads.count(line) == 2
    assert len(reads) == 8
    split = "let split{$slicer} = v(xbank.outp{$slicer}) - v(xbank.outn{$slicer})"
    assert [line.strip() for line in lines].count(split) == 1


def test_failures_exit_non_zero():
    _, lines = deck_lines()
    text = "\n".join(lines)
    assert text.count("quit 1") == 2
    assert "quit 0" not in text
