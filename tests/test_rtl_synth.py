import os
import shutil
import subprocess

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "synth.tcl"

CLEAN = """module fuspam_ctrl (input logic clk, input logic rst_n, input logic [3:0] word_in, input logic err_in,
                   output logic [3:0] rx_word);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rx_word <= '0;
        else if (err_in) rx_word <= word_in;
endmodule
"""

# a 32 by 32 multiplier between two registers, far longer than 4 ns at the slow library
SLOW = """module fuspam_ctrl (input logic clk, input logic rst_n, input logic [15:0] word_in, input logic [3:0] err_in,
                   output logic [63:0] rx_word);
    logic [31:0] a, b;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            a <= '0;
            b <= '0;
            rx_word <= '0;
        end else begin
            a <= {a[15:0], word_in};
            b <= {b[27:0], err_in};
            rx_word <= a * b;
        end
endmodule
"""

# an incomplete assignment in a combinational block, which infers a latch on every bit of q
LATCHED = """module fuspam_ctrl (input logic clk, input logic rst_n, input logic enable, input logic [3:0] d,
                     output logic [3:0] q);
    always @* if (enable) q = d;
endmodule
"""


def run(tmp_path, source, env=None):
    folder = tmp_path / "rtl"
    folder.mkdir()
    (folder / "fuspam_ctrl.sv").write_text(source)
    result = subprocess.run([shutil.which("tclsh"), str(SCRIPT), "-rtl", str(folder), "-out", str(tmp_path / "out")],
                            capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result, figures


def tools_folder(tmp_path, names):
    """A PATH folder holding only the named tools."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in names:
        (folder / name).symlink_to(shutil.which(name))
    return folder


# COUNTS

def test_registers_give_no_latch(tmp_path):
    result, figures = run(tmp_path, CLEAN)
    assert result.returncode == 0, result.stderr
    assert figures["latches"] == 0
    assert figures["flops"] == 4
    assert figures["cells"] >= 4
    assert figures["area_um2"] > 0


def test_latch_is_counted_and_fails(tmp_path):
    result, figures = run(tmp_path, LATCHED)
    assert result.returncode != 0
    assert figures["latches"] == 4
    assert "setup_slack_slow_ns" not in figures


def test_bad_source_fails(tmp_path):
    result, figures = run(tmp_path, CLEAN.replace("endmodule", ""))
    assert result.returncode != 0
    assert "latches" not in figures


# TIMING AND POWER

def test_short_path_meets_the_clock(tmp_path):
    result, figures = run(tmp_path, CLEAN)
    assert result.returncode == 0, result.stderr
    # word_in arrives at most 0.304 ns after the falling edge, so half a period less the derate bounds the slack
    assert 0.5 < figures["setup_slack_slow_ns"] < 2.0
    assert 0 < figures["power_mw"] < 1
    assert abs(figures["energy_pj_per_bit"] - figures["power_mw"] / 4) < 1e-3


def test_multiplier_misses_the_clock(tmp_path):
    result, figures = run(tmp_path, SLOW)
    assert result.returncode == 0, result.stderr
    assert figures["flops"] == 128
    assert figures["setup_slack_slow_ns"] < 0
    assert figures["power_mw"] > 0


def test_design_without_lane_ports_fails(tmp_path):
    result, figures = run(tmp_path, CLEAN.replace("word_in", "data_in").replace("err_in", "load"))
    assert result.returncode != 0
    assert "setup_slack_slow_ns" not in figures


def test_missing_timer_fails(tmp_path):
    env = dict(os.environ, PATH=str(tools_folder(tmp_path, ["yosys"])))
    result, figures = run(tmp_path, CLEAN, env=env)
    assert result.returncode != 0
    assert "sta not found" in result.stderr


def test_missing_library_fails(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    result, figures = run(tmp_path, CLEAN, env=env)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_garbled_timer_output_fails(tmp_path):
    folder = tools_folder(tmp_path, ["yosys"])
    timer = folder / "sta"
    timer.write_text("#!/bin/sh\necho 'setup_slack_slow_ns = unknown'\n")
    timer.chmod(0o755)
    env = dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")
    result, figures = run(tmp_path, CLEAN, env=env)
    assert result.returncode != 0
    assert "no setup slack" in result.stderr
    assert "power_mw" not in figures
