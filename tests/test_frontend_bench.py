import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "frontend.sp"
HEADING = re.compile(r"^\* [A-Z][A-Z0-9 ]+$")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def control_blocks(*headings):
    """The bench's own .control lines: its preamble and the named blocks."""
    lines = BENCH.read_text().splitlines()
    start = lines.index(".control") + 1
    end = lines.index(".endc")
    blocks = {None: []}
    current = None
    for line in lines[start:end]:
        if HEADING.match(line):
            current = line[2:]
            blocks[current] = []
        blocks[current].append(line)
    missing = [heading for heading in headings if heading not in blocks]
    assert not missing, f"bench has no block {missing}"
    return "\n".join(blocks[None] + [line for heading in headings for line in blocks[heading]])


def run_deck(tmp_path, circuit, *headings):
    deck = tmp_path / "deck.sp"
    deck.write_text("measurement test\n" + circuit + "\n.control\n" + control_blocks(*headings) + "\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


# RETURN LOSS AND PAD CAPACITANCE

PADS = """
vsinep semfp 0 dc 0.9 ac 1
vsinen semfn 0 dc 0.9 ac 1 180
rsinep semfp padap 50
rsinen semfn padan 50
eoutp outap 0 padap 0 1
eoutn outan 0 padan 0 1
vcalc calc 0 0
rcalc calc 0 1k
"""


def s11_db(side):
    gamma = (side - 50) / (side + 50)
    return 20 * math.log10(abs(gamma))


def test_resistive_load_gives_known_return_loss(tmp_path):
    load = "rloadp padap 0 75\nrloadn padan 0 75\n"
    figures = run_deck(tmp_path, PADS + load, "RETURN LOSS AND PAD CAPACITANCE")
    assert figures["return_loss_db"] == pytest.approx(s11_db(75), abs=0.05)
    assert figures["termination_ohms"] == pytest.approx(75, abs=0.1)
    assert abs(figures["pad_capacitance_ff"]) < 1


def test_worst_return_loss_at_the_top_of_the_band(tmp_path):
    load = "rloadp padap 0 50\nrloadn padan 0 50\ncloadp padap 0 300f\ncloadn padan 0 300f\n"
    figures = run_deck(tmp_path, PADS + load, "RETURN LOSS AND PAD CAPACITANCE")
    side = 1 / (1 / 50 + 2j * math.pi * 2e9 * 300e-15)
    assert figures["return_loss_db"] == pytest.approx(s11_db(side), abs=0.05)
    assert figures["pad_capacitance_ff"] == pytest.approx(300, abs=3)
    assert figures["termination_ohms"] == pytest.approx(50, abs=0.1)


def test_worst_return_loss_at_the_bottom_of_the_band(tmp_path):
    load = ("rloadp padap 0 75\nrloadn padan 0 75\n"
            "rshelfp padap shelfp 150\nrshelfn padan shelfn 150\n"
            "cshelfp shelfp 0 10p\ncshelfn shelfn 0 10p\n")
    figures = run_deck(tmp_path, PADS + load, "RETURN LOSS AND PAD CAPACITANCE")
    branch = 150 + 1 / (2j * cmath.pi * 10e6 * 10e-12)
    side = 1 / (1 / 75 + 1 / branch)
    assert figures["return_loss_db"] == pytest.approx(s11_db(side), abs=0.05)


def test_return_loss_without_pads_fails(tmp_path):
    circuit = PADS.replace("padap", "elsewherep").replace("padan", "elsewheren")
    load = "rloadp elsewherep 0 75\nrloadn elsewheren 0 75\n"
    figures = run_deck(tmp_path, circuit + load, "RETURN LOSS AND PAD CAPACITANCE")
    assert "return_loss_db" not in figures


# THD

def harmonics(pairs):
    """Differential output from (harmonic, differential amplitude) pairs, common mode 0.85 V."""
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        top = f"outa{side}"
        for index, (harmonic, amplitude) in enumerate(pairs):
            last = index == len(pairs) - 1
            below = "0" if last else f"h{side}{index}"
            offset = 0.85 if last else 0
            lines.append(f"v{side}{index} {top} {below} sin({offset} {sign * amplitude / 2} {harmonic}g)")
            top = below
    return "\n".join(lines) + "\nrloadp outap 0 1k\nrloadn outan 0 1k\n"


def test_second_and_third_harmonics(tmp_path):
    figures = run_deck(tmp_path, harmonics([(1, 0.2), (2, 0.01), (3, 0.02)]), "TRANSIENT", "THD")
    expected = 20 * math.log10(math.hypot(0.01, 0.02) / 0.2)
    assert figures["ctle_thd_db"] == pytest.approx(expected, abs=0.3)


def test_ninth_harmonic_counts_and_tenth_does_not(tmp_path):
    ninth = run_deck(tmp_path, harmonics([(1, 0.2), (9, 0.02)]), "TRANSIENT", "THD")
    assert ninth["ctle_thd_db"] == pytest.approx(-20.0, abs=0.5)
    tenth = run_deck(tmp_path, harmonics([(1, 0.2), (10, 0.02)]), "TRANSIENT", "THD")
    assert tenth["ctle_thd_db"] < -40


def test_thd_without_output_fails(tmp_path):
    circuit = harmonics([(1, 0.2), (3, 0.02)]).replace("outa", "elsewhere")
    figures = run_deck(tmp_path, circuit, "TRANSIENT", "THD")
    assert "ctle_thd_db" not in figures


# CAL RESIDUAL

def residual_circuit(baseline_mv, spikes_mv, sampled=None):
    """outcp against a grounded outcn: a baseline, a large spike before 6 ns that must be
    ignored, spikes half way between clock edges, and optionally a plateau over one edge."""
    points = [(0.0, baseline_mv), (2.95e-9, baseline_mv), (3.0e-9, 50.0), (3.05e-9, baseline_mv)]
    for start, value in zip((8.2e-9, 10.2e-9), spikes_mv):
        points += [(start, baseline_mv), (start + 50e-12, value), (start + 100e-12, baseline_mv)]
    if sampled is not None:
        edge = 15 * 500e-12 + 20e-12
        points += [(edge - 60e-12, baseline_mv), (edge - 30e-12, sampled), (edge + 30e-12, sampled),
                   (edge + 60e-12, baseline_mv)]
    points.sort()
    pwl = " ".join(f"{time:.4e} {value / 1000:.6f}" for time, value in points)
    return f"vresidual outcp 0 pwl({pwl})\nvzero outcn 0 0\nrloadp outcp 0 1k\n"


def test_residual_takes_the_larger_excursion_in_either_order(tmp_path):
    first = run_deck(tmp_path, residual_circuit(0.7, (3.0, -5.0)), "TRANSIENT", "CAL RESIDUAL")
    second = run_deck(tmp_path, residual_circuit(-0.7, (5.0, -3.0)), "TRANSIENT", "CAL RESIDUAL")
    for figures in (first, second):
        assert figures["cal_residual_mv"] == pytest.approx(5.0, abs=0.05)
        assert figures["cal_residual_sampled_mv"] == pytest.approx(0.7, abs=0.05)


def test_sampled_residual_reads_the_clock_edges(tmp_path):
    figures = run_deck(tmp_path, residual_circuit(0.7, (3.0, -5.0), sampled=-1.5), "TRANSIENT", "CAL RESIDUAL")
    assert figures["cal_residual_sampled_mv"] == pytest.approx(1.5, abs=0.05)


def test_residual_without_output_fails(tmp_path):
    circuit = residual_circuit(0.7, (3.0, -5.0)).replace("outcp", "elsewhere")
    figures = run_deck(tmp_path, circuit, "TRANSIENT", "CAL RESIDUAL")
    assert "cal_residual_mv" not in figures
