import os
import re
import shutil
import subprocess

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "reset_test.tcl"


def run(tmp_path, rtl=None, env=None):
    arguments = ["tclsh", str(SCRIPT), "-out", str(tmp_path / "out")]
    if rtl is not None:
        arguments += ["-rtl", str(rtl)]
    return subprocess.run(arguments, capture_output=True, text=True, env=env)


def unknown_outputs(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("unknown_outputs = ")]
    assert len(lines) == 1, result.stdout + result.stderr
    return int(lines[0].split(" = ")[1])


def copy_rtl(tmp_path):
    folder = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", folder)
    return folder


def test_tree_has_no_unknown_output(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert unknown_outputs(result) == 0


def test_register_without_reset_is_counted(tmp_path):
    folder = copy_rtl(tmp_path)
    source = folder / "fuspam_gearbox.sv"
    text = source.read_text()
    assert "            rx_word  <= '0;\n" in text
    source.write_text(text.replace("            rx_word  <= '0;\n", "", 1))
    top = folder / "fuspam_ctrl.sv"
    top.write_text(top.read_text().replace(".enable(trained)", ".enable(1'b1)"))
    result = run(tmp_path, rtl=folder)
    assert result.returncode == 0, result.stderr
    assert unknown_outputs(result) == 32
    assert "unknown rx_word: 32 of 32 bits" in result.stdout


def figure(result, name):
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, result.stdout + result.stderr
    return int(lines[0].split(" = ")[1])


def test_tree_releases_reset_through_two_flops(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result, "assert_without_clock") == 1
    assert figure(result, "release_edges") == 2


def test_asynchronous_release_fails(tmp_path):
    folder = copy_rtl(tmp_path)
    top = folder / "fuspam_ctrl.sv"
    patch = ("// Deliberate test bug: rst_n drives the internal reset directly, so it is released between clock edges.\n"
             "    assign reset_n = rst_n;")
    text, count = re.subn(r"assign reset_n = [^;]+;", lambda _: patch, top.read_text())
    assert count == 1
    top.write_text(text)
    result = run(tmp_path, rtl=folder)
    assert result.returncode != 0
    assert unknown_outputs(result) == 0
    assert figure(result, "release_edges") == 0
    assert "the release is asynchronous" in result.stderr


def test_syntax_error_fails(tmp_path):
    folder = copy_rtl(tmp_path)
    source = folder / "fuspam_regs.sv"
    source.write_text(source.read_text().replace("endmodule", "endmodul"))
    result = run(tmp_path, rtl=folder)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_missing_rtl_fails(tmp_path):
    result = run(tmp_path, rtl=tmp_path / "none")
    assert result.returncode != 0


def test_missing_simulator_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run([shutil.which("tclsh"), str(SCRIPT), "-out", str(tmp_path / "out")],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr
