import subprocess

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "synth.tcl"

CLEAN = """module fuspam_ctrl (input logic clk, input logic rst_n, input logic enable, input logic [3:0] d,
                   output logic [3:0] q);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) q <= '0;
        else if (enable) q <= d;
endmodule
"""

# an incomplete assignment in a combinational block, which infers a latch on every bit of q
LATCHED = """module fuspam_ctrl (input logic clk, input logic rst_n, input logic enable, input logic [3:0] d,
                     output logic [3:0] q);
    always @* if (enable) q = d;
endmodule
"""


def run(tmp_path, source):
    folder = tmp_path / "rtl"
    folder.mkdir()
    (folder / "fuspam_ctrl.sv").write_text(source)
    result = subprocess.run(["tclsh", str(SCRIPT), "-rtl", str(folder), "-out", str(tmp_path / "out")],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = int(value)
    return result, figures


def test_registers_give_no_latch(tmp_path):
    result, figures = run(tmp_path, CLEAN)
    assert result.returncode == 0, result.stderr
    assert figures["latches"] == 0
    assert figures["flops"] == 4
    assert figures["cells"] >= 4


def test_latch_is_counted_and_fails(tmp_path):
    result, figures = run(tmp_path, LATCHED)
    assert result.returncode != 0
    assert figures["latches"] == 4


def test_bad_source_fails(tmp_path):
    result, figures = run(tmp_path, CLEAN.replace("endmodule", ""))
    assert result.returncode != 0
    assert "latches" not in figures
