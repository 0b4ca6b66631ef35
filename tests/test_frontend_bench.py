import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import frontend_pulse  # noqa: E402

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
rsinep semfp blockap 50
rsinen semfn blockan 50
cblockap blockap padap 100n
cblockan blockan padan 100n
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


def test_failed_operating_point_gives_no_figures(tmp_path):
    # Source stepping fails on a node that only capacitors reach.
    load = "rloadp padap 0 75\nrloadn padan 0 75\ncfloatp padap floating 1p\ncfloatn floating 0 1p\n"
    figures = run_deck(tmp_path, PADS + load, "RETURN LOSS AND PAD CAPACITANCE")
    assert "termination_ohms" not in figures


def test_return_loss_without_pads_fails(tmp_path):
    circuit = PADS.replace("padap", "elsewherep").replace("padan", "elsewheren")
    load = "rloadp elsewherep 0 75\nrloadn elsewheren 0 75\n"
    figures = run_deck(tmp_path, circuit + load, "RETURN LOSS AND PAD CAPACITANCE")
    assert "return_loss_db" not in figures


# THD

def harmonics(pairs, copy="a"):
    """One copy's differential output from (harmonic, differential amplitude) pairs, common mode 0.85 V."""
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        top = f"out{copy}{side}"
        for index, (harmonic, amplitude) in enumerate(pairs):
            last = index == len(pairs) - 1
            below = "0" if last else f"h{copy}{side}{index}"
            offset = 0.85 if last else 0
            lines.append(f"v{copy}{side}{index} {top} {below} sin({offset} {sign * amplitude / 2} {harmonic}g)")
            top = below
        lines.append(f"rload{copy}{side} out{copy}{side} 0 1k")
    return "\n".join(lines) + "\n"


def three_copies(a, low=((1, 0.2),), high=((1, 0.2),)):
    return harmonics(a, "a") + harmonics(low, "l") + harmonics(high, "h")


def test_second_and_third_harmonics(tmp_path):
    figures = run_deck(tmp_path, three_copies([(1, 0.2), (2, 0.01), (3, 0.02)]), "TRANSIENT", "THD")
    expected = 20 * math.log10(math.hypot(0.01, 0.02) / 0.2)
    assert figures["ctle_thd_db"] == pytest.approx(expected, abs=0.3)
    assert figures["thd_output_mv"] == pytest.approx(200, abs=1)


def test_ninth_harmonic_counts_and_tenth_does_not(tmp_path):
    ninth = run_deck(tmp_path, three_copies([(1, 0.2), (9, 0.02)]), "TRANSIENT", "THD")
    assert ninth["ctle_thd_db"] == pytest.approx(-20.0, abs=0.5)
    tenth = run_deck(tmp_path, three_copies([(1, 0.2), (10, 0.02)]), "TRANSIENT", "THD")
    assert tenth["ctle_thd_db"] < -40


def test_each_copy_keeps_its_own_thd(tmp_path):
    first = run_deck(tmp_path, three_copies([(1, 0.3)], [(1, 0.2), (3, 0.02)], [(1, 0.2), (3, 0.002)]),
                     "TRANSIENT", "THD")
    second = run_deck(tmp_path, three_copies([(1, 0.3)], [(1, 0.2), (3, 0.002)], [(1, 0.2), (3, 0.02)]),
                      "TRANSIENT", "THD")
    assert first["ctle_thd_cm_low_db"] == pytest.approx(-20, abs=0.3)
    assert first["ctle_thd_cm_high_db"] == pytest.approx(-40, abs=0.5)
    assert second["ctle_thd_cm_low_db"] == pytest.approx(-40, abs=0.5)
    assert second["ctle_thd_cm_high_db"] == pytest.approx(-20, abs=0.3)
    for figures in (first, second):
        assert figures["ctle_thd_db"] < -60
        assert figures["thd_output_mv"] == pytest.approx(300, abs=1)


def test_thd_without_output_fails(tmp_path):
    circuit = three_copies([(1, 0.2), (3, 0.02)]).replace("outa", "elsewhere")
    figures = run_deck(tmp_path, circuit, "TRANSIENT", "THD")
    assert "ctle_thd_db" not in figures


# CAL RESIDUAL

CLOCKS = """
vsup vdds 0 1.2
vck ck 0 pulse(0 1.2 0 40p 40p 460p 1n)
vckb ckb 0 pulse(0 1.2 500p 40p 40p 460p 1n)
"""


def residual_circuit(baseline_mv, spikes_mv, node="slp"):
    """The PRBS copy's slicer input against a grounded other side: a baseline, a large spike before
    6 ns that must be ignored, and two spikes after it."""
    points = [(0.0, baseline_mv), (2.95e-9, baseline_mv), (3.0e-9, 50.0), (3.05e-9, baseline_mv)]
    for start, value in zip((8.2e-9, 10.2e-9), spikes_mv):
        points += [(start, baseline_mv), (start + 50e-12, value), (start + 100e-12, baseline_mv)]
    points.sort()
    pwl = " ".join(f"{time:.4e} {value / 1000:.6f}" for time, value in points)
    return (f".subckt residual_probe ck\nvresidual {node} 0 pwl({pwl})\nvzero sln 0 0\n"
            f"rloadp {node} 0 1k\nrck ck 0 1meg\n.ends\nxloadc ck residual_probe\n" + CLOCKS)


def test_residual_takes_the_larger_excursion_in_either_order(tmp_path):
    first = run_deck(tmp_path, residual_circuit(0.7, (3.0, -5.0)), "TRANSIENT", "CAL RESIDUAL")
    second = run_deck(tmp_path, residual_circuit(-0.7, (5.0, -3.0)), "TRANSIENT", "CAL RESIDUAL")
    for figures in (first, second):
        assert figures["cal_residual_mv"] == pytest.approx(5.0, abs=0.05)


def test_residual_record_holds_the_slicer_input_and_clocks(tmp_path):
    run_deck(tmp_path, residual_circuit(0.7, (3.0, -5.0)), "TRANSIENT", "CAL RESIDUAL")
    time, residual, ck, ckb = frontend_pulse.read_waveforms(tmp_path / "frontend_residual.txt")
    assert time[-1] == pytest.approx(16e-9)
    assert residual.min() == pytest.approx(-5e-3, abs=1e-5)
    assert frontend_pulse.rising_edges(time, ck)[5] == pytest.approx(5.02e-9, abs=0.5e-12)
    assert frontend_pulse.rising_edges(time, ckb)[5] == pytest.approx(5.52e-9, abs=0.5e-12)


def test_residual_without_output_fails(tmp_path):
    figures = run_deck(tmp_path, residual_circuit(0.7, (3.0, -5.0), node="elsewhere"), "TRANSIENT", "CAL RESIDUAL")
    assert "cal_residual_mv" not in figures


# SAMPLING DELAY

def delay_circuit(sample_ps):
    """The deck's stacked steps into an ideal sampler that takes the input sample_ps after each rising
    clock edge starts, and holds its decision for the period."""
    lines = ["vdelay_base step_lead 0 -0.05", "vdelay_lead step_1 step_lead pwl(0 0 1.01n 0 1.09n 0.1)"]
    for test in range(1, 9):
        top = "stepdp" if test == 8 else f"step_{test + 1}"
        sign = 0.1 if test % 2 == 0 else -0.1
        lines.append(f"vdelay_{test} {top} step_{test} pwl(0 0 {test + 1}.01n 0 {test + 1}.09n {sign})")
    lines += [".subckt sampler outp outn gate q",
              "rwirep outp slp 1", "rwiren outn sln 1", "rloadp slp 0 10k", "rloadn sln 0 10k",
              "strack slp held gate 0 track", "chold held 0 10f",
              "bdecide q 0 v = v(held) - v(sln) > 0 ? 1.2 : 0", ".ends",
              ".model track sw vt=0.6 vh=0 ron=10 roff=1e12",
              f"vgate gate 0 pulse(0 1.2 {sample_ps - 1}p 1p 1p 1p 1n)",
              "xdelay stepdp 0 gate qdelay sampler"]
    return "\n".join(lines) + "\n" + residual_circuit(0.2, (0.5, -0.5))


def test_delay_bisection_finds_the_sampling_instant(tmp_path):
    # The clock's middle is 20 ps after its edge starts. The AC analysis ahead of the transient
    # leaves its own plot current, as in the bench.
    load = "rloadp padap 0 50\nrloadn padan 0 50\n"
    for sample_ps in (80, 130):
        folder = tmp_path / f"sample{sample_ps}"
        folder.mkdir()
        run_deck(folder, PADS + load + delay_circuit(sample_ps), "RETURN LOSS AND PAD CAPACITANCE",
                 "TRANSIENT", "CAL RESIDUAL", "DELAY STEPS")
        figures = frontend_pulse.residual_figures(folder / "frontend_residual.txt", folder / "frontend_steps.txt")
        assert figures["sample_delay_ps"] == pytest.approx(sample_ps - 20, abs=2.5)


def test_delay_without_a_slicer_fails(tmp_path):
    circuit = delay_circuit(80).replace("xdelay stepdp 0 gate qdelay sampler", "rquiet qdelay 0 1k")
    run_deck(tmp_path, circuit, "TRANSIENT", "CAL RESIDUAL", "DELAY STEPS")
    with pytest.raises(ValueError):
        frontend_pulse.residual_figures(tmp_path / "frontend_residual.txt", tmp_path / "frontend_steps.txt")


# SATURATION MARGINS

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

DEVICES = """
.lib {models}/cornerMOSlv.lib mos_tt
.subckt ctle d1 d2 d3 d4 g vss
xm1 d1 g vss vss sg13_lv_nmos w=4u l=0.5u
xm2 d2 g vss vss sg13_lv_nmos w=4u l=0.5u
xm3 d3 g vss vss sg13_lv_nmos w=4u l=0.5u
xm4 d4 g vss vss sg13_lv_nmos w=4u l=0.5u
.ends
.subckt frontend d1 d2 d3 d4 g vss
xctle d1 d2 d3 d4 g vss ctle
.ends
vgate g 0 0.7
"""


def drain(name, node, level, dip=None, at=15.5e-9):
    """A drain held at level that dips to dip and back within 0.4 ns around at."""
    if dip is None:
        return f"v{name} {node} 0 {level}\n"
    points = [(0, level), (at - 0.2e-9, level), (at, dip), (at + 0.2e-9, level), (20e-9, level)]
    return f"v{name} {node} 0 pwl(" + " ".join(f"{t:.4e} {v}" for t, v in points) + ")\n"


def kit_deck(tmp_path, monkeypatch):
    if not (KIT / ".spiceinit").is_file():
        pytest.fail(f"no ngspice setup of the kit under {KIT}")
    (tmp_path / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    return DEVICES.format(models=KIT / "models")


def margin_at(tmp_path, devices, volts):
    """Vds - Vdsat (mV) of one device of the fixture at a fixed drain voltage, from an operating point."""
    folder = tmp_path / f"op{volts}"
    folder.mkdir()
    (folder / ".spiceinit").write_text((tmp_path / ".spiceinit").read_text())
    (folder / "deck.sp").write_text(f"margin reference\n{devices}\nvdrain d 0 {volts}\n"
                                    "xone d d d d g 0 frontend\n.control\nset num_threads=1\nop\n"
                                    "let margin = 1000 * @n.xone.xctle.xm1.nsg13_lv_nmos[vsat]\n"
                                    "echo \"margin = $&margin\"\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == "margin":
            return float(match.group(2))
    raise AssertionError(result.stdout + result.stderr)


def test_margins_take_the_worse_device_in_the_last_period(tmp_path, monkeypatch):
    devices = kit_deck(tmp_path, monkeypatch)
    circuit = devices
    circuit += "xfronta a1 a2 a3 a4 g 0 frontend\n" + drain("a1", "a1", 0.6) + drain("a2", "a2", 0.6)
    circuit += drain("a3", "a3", 0.6, 0.3) + drain("a4", "a4", 0.5)
    circuit += "xfrontl l1 l2 l3 l4 g 0 frontend\n" + drain("l1", "l1", 0.6) + drain("l2", "l2", 0.6, 0.4)
    circuit += drain("l3", "l3", 0.5) + drain("l4", "l4", 0.6, 0.3)
    circuit += "xfronth h1 h2 h3 h4 g 0 frontend\n" + drain("h1", "h1", 0.6, 0.1, at=10e-9)
    circuit += drain("h2", "h2", 0.5) + drain("h3", "h3", 0.6) + drain("h4", "h4", 0.6)
    circuit += "vdummy dummy 0 0\nrdummy dummy 0 1k\n"
    figures = run_deck(tmp_path, circuit, "TRANSIENT", "SATURATION MARGINS")
    reference = {volts: margin_at(tmp_path, devices, volts) for volts in (0.3, 0.4, 0.5, 0.6)}
    assert reference[0.3] < reference[0.4] < reference[0.5] < reference[0.6]

    assert figures["tail_margin_mv"] == pytest.approx(reference[0.3], abs=1)
    assert figures["pair_margin_mv"] == pytest.approx(reference[0.6], abs=1)
    assert figures["tail_margin_cm_low_mv"] == pytest.approx(reference[0.3], abs=1)
    assert figures["pair_margin_cm_low_mv"] == pytest.approx(reference[0.4], abs=1)
    assert figures["pair_margin_cm_high_mv"] == pytest.approx(reference[0.5], abs=1)
    assert figures["tail_margin_cm_high_mv"] == pytest.approx(reference[0.6], abs=1)


def test_margins_without_devices_fail(tmp_path):
    circuit = "vdummy dummy 0 0\nrdummy dummy 0 1k\n"
    figures = run_deck(tmp_path, circuit, "TRANSIENT", "SATURATION MARGINS")
    assert "tail_margin_mv" not in figures
    assert "pair_margin_mv" not in figures


# TAIL CURRENT

OPERATING_NODES = """
vsupa vdda 0 1.2
rsupa vdda 0 1k
vsupc vddc 0 1.2
vouta outap 0 0.9
voutb outan 0 0.9
vpada padap 0 0.8
vpadb padan 0 0.8
vlow semflp 0 0.85
vhigh semfhp 0 0.95
"""


def drain_currents_ma(folder, circuit, sources):
    """Currents (mA) that the named drain sources deliver, from an operating point."""
    folder.mkdir()
    (folder / ".spiceinit").write_text((folder.parent / ".spiceinit").read_text())
    lines = [f"let current{index} = -1000 * i({name})\necho \"current{index} = $&current{index}\""
             for index, name in enumerate(sources)]
    (folder / "deck.sp").write_text("drain currents\n" + circuit + ".control\nset num_threads=1\nop\n"
                                    + "\n".join(lines) + "\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return [found[f"current{index}"] for index in range(len(sources))]


def test_tail_current_adds_both_tails_of_each_copy(tmp_path, monkeypatch):
    circuit = kit_deck(tmp_path, monkeypatch) + OPERATING_NODES
    for copy, drains in (("a", (0.6, 0.6, 0.6, 0.6)), ("l", (0.6, 0.6, 0.3, 0.6)), ("h", (0.6, 0.6, 0.6, 0.05))):
        circuit += f"xfront{copy} {copy}1 {copy}2 {copy}3 {copy}4 g 0 frontend\n"
        circuit += "".join(drain(f"{copy}{index}", f"{copy}{index}", volts) for index, volts in enumerate(drains, 1))
    figures = run_deck(tmp_path, circuit, "TRANSIENT", "OPERATING POINT", "TAIL CURRENT")
    names = {"a": "ctle_bias_ma", "l": "ctle_bias_cm_low_ma", "h": "ctle_bias_cm_high_ma"}
    for copy, name in names.items():
        tails = drain_currents_ma(tmp_path / f"tails_{copy}", circuit, [f"v{copy}3", f"v{copy}4"])
        assert figures[name] == pytest.approx(sum(tails), rel=1e-3)
    assert figures["ctle_bias_ma"] > figures["ctle_bias_cm_low_ma"] > figures["ctle_bias_cm_high_ma"] > 0
    assert figures["input_cm_v"] == pytest.approx(0.8, abs=1e-6)


# SINE AMPLITUDE

def sine_copy(copy, common_mode):
    """A sine source behind 50 ohm into a 50 ohm load a side, with the output equal to the pads."""
    dc = f"dc {common_mode} ac 1"
    lines = [f"vsine{copy}p semf{copy}p 0 {dc} sin({common_mode} 0 1g)",
             f"vsine{copy}n semf{copy}n 0 {dc} 180 sin({common_mode} 0 1g)",
             f"rsine{copy}p semf{copy}p pad{copy}p 50", f"rsine{copy}n semf{copy}n pad{copy}n 50",
             f"rload{copy}p pad{copy}p mid{copy} 50", f"rload{copy}n pad{copy}n mid{copy} 50",
             f"vmid{copy} mid{copy} 0 {common_mode}",
             f"eout{copy}p out{copy}p 0 pad{copy}p 0 1", f"eout{copy}n out{copy}n 0 pad{copy}n 0 1"]
    return "\n".join(lines) + "\n"


SINE_FIXTURE = """
vsupa vdda 0 1.2
rsupa vdda 0 1k
vsupc vddc 0 1.2
vcalc calc 0 1.2
rcalc calc 0 1k
vstepp chancp 0 dc 0.9 ac 0.5
vstepn chancn 0 dc 0.9 ac 0.5 180
rchanp chancp padcp 150
rchann chancn padcn 150
rtermp padcp 0 50
rtermn padcn 0 50
vsinep semfp 0 dc 0.9 ac 1 sin(0.9 0 1g)
vsinen semfn 0 dc 0.9 ac 1 180 sin(0.9 0 1g)
rsinep semfp blockap 50
rsinen semfn blockan 50
cblockap blockap padap 100n
cblockan blockan padan 100n
rloadap padap mida 50
rloadan padan mida 50
vmida mida 0 0.9
eoutap outap 0 padap 0 1
eoutan outan 0 padan 0 1
"""


def test_sine_gives_the_pads_the_driver_level_through_the_channel(tmp_path):
    # The stand-in channel passes a quarter of the driver EMF to the pads at every frequency.
    circuit = SINE_FIXTURE + sine_copy("l", 0.85) + sine_copy("h", 0.95)
    figures = run_deck(tmp_path, circuit, "RETURN LOSS AND PAD CAPACITANCE", "SINE AMPLITUDE", "TRANSIENT", "THD")
    pole = 1 / math.sqrt(1 + (2 * math.pi * 1e9 * 50 * 200e-15) ** 2)
    expected = 800 * pole * 0.25
    assert figures["sine_pad_mv"] == pytest.approx(expected, abs=0.2)
    assert figures["thd_output_mv"] == pytest.approx(expected, abs=1)


def test_sine_without_channel_pads_fails(tmp_path):
    circuit = SINE_FIXTURE.replace("padc", "elsewhere") + sine_copy("l", 0.85) + sine_copy("h", 0.95)
    figures = run_deck(tmp_path, circuit, "RETURN LOSS AND PAD CAPACITANCE", "SINE AMPLITUDE")
    assert "sine_pad_mv" not in figures
