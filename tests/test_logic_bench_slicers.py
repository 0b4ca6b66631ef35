import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Thresholds -100, 0 and +100 mV on both phases and 150 mV on the error slicer (5 mV a code, code 64 at 0 mV).
TOP = """
module slicer_top;
    logic        clk = 1'b0;
    logic [48:0] dac_code = {7'd94, 7'd84, 7'd64, 7'd44, 7'd84, 7'd64, 7'd44};
    logic [41:0] trim_code = {7{6'd32}};
    logic        cal = 1'b0;
    logic [15:0] word_in;
    logic [3:0]  err_in;
    real         value;
    int          code, step;

    lane_slicers slicers (.clk, .dac_code, .trim_code, .cal, .word_in, .err_in);

    always #2 clk = ~clk;

    initial begin
        if (!slicers.load_stream("stream.txt") || !slicers.load_dac("dac.txt")) $fatal(1, "inputs");
        if ($value$plusargs("offset_e1=%f", value)) slicers.offset_mv[1] = value;
        if ($value$plusargs("gain_e2=%f", value)) slicers.gain[2] = value;
        if ($value$plusargs("trim_e0=%d", code)) trim_code[5:0] = 6'(code);
        if ($value$plusargs("cal=%d", code)) cal = code != 0;
        if ($value$plusargs("stream_gain=%f", value)) slicers.stream_gain = value;
        if ($test$plusargs("dead")) slicers.dead_line = 1'b1;
        if ($value$plusargs("inject_every=%d", code)) begin
            slicers.inject_every = code;
            slicers.inject       = 1'b1;
        end
        slicers.trim_step_mv = 1.6;
        step = $test$plusargs("step");
        repeat (6) @(posedge clk);
        if (step != 0) dac_code[6:0] = 7'd0;
        for (int cycle = 0; cycle < 6; cycle++) begin
            @(posedge clk);
            $display("word %h err %h", word_in, err_in);
        end
        $finish;
    end
endmodule
"""


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slicers")
    (folder / "slicer_top.sv").write_text(TOP)
    subprocess.run(["verilator", "--binary", "-j", "1", "--timescale", "1ns/1ps", "-Wno-fatal", "-CFLAGS", "-O0",
                    "--top-module", "slicer_top", "-Mdir", str(folder / "obj"), "-o", "Vslicer_top",
                    str(ROOT / "tb" / "bench_common.sv"), str(ROOT / "tb" / "lane_slicers.sv"),
                    str(folder / "slicer_top.sv")],
                   check=True, capture_output=True)
    (folder / "stream.txt").write_text("".join(f"{v}\n" for v in [-200, -60, 60, 200, 200, 60, -60, -200] * 2))
    (folder / "dac.txt").write_text("".join(f"{c} {(c - 64) * 5.0:.1f}\n" for c in range(128)))
    return folder


def run(bench, *plusargs):
    result = subprocess.run([str(bench / "obj" / "Vslicer_top"), *plusargs], cwd=bench, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return [line.split()[1::2] for line in result.stdout.splitlines() if line.startswith("word ")]


def test_gray_pairs_and_error_bits(bench):
    # levels 0 1 2 3 3 2 1 0 as Gray pairs 00 01 11 10 10 11 01 00; err from even symbols -200, 60, 200, -60
    assert run(bench)[-1] == ["1eb4", "2"]


def test_offset_acts_on_its_own_slicer_and_phase(bench):
    # +70 mV on e1 turns the even 60 mV symbol into a bubble read as 01, the odd one stays 11
    assert run(bench, "+offset_e1=70")[-1] == ["16b4", "2"]


def test_gain_scales_the_dac_path(bench):
    # e2 at 210 mV reads the even 200 mV symbol as level 2, the odd one stays level 3
    assert run(bench, "+gain_e2=2.1")[-1] == ["1ef4", "2"]


def test_higher_trim_raises_the_threshold(bench):
    # trim 63 moves e0 from -100 to -50.4 mV, so the even -60 mV symbol falls to level 0
    assert run(bench, "+trim_e0=63")[-1] == ["1eb0", "2"]
    assert run(bench, "+trim_e0=0")[-1] == ["1eb4", "2"]


def test_cal_mutes_the_data(bench):
    assert run(bench, "+cal=1")[-1] == ["5555", "0"]


def test_codes_act_three_cycles_late(bench):
    words = [word for word, _ in run(bench, "+step")]
    assert words == ["1eb4", "1eb4", "1eb4", "5eb4", "5eb4", "5eb4"]


def test_stream_gain_scales_the_line(bench):
    # a quarter of the stream, -50 -15 15 50, reads as levels 1 1 2 2 2 2 1 1 and never reaches the error slicer
    assert run(bench, "+stream_gain=0.25")[-1] == ["5ff5", "0"]


def test_dead_line_decides_level_0(bench):
    assert run(bench, "+dead")[-1] == ["0000", "0"]


def test_injected_error_sends_the_mirror_level(bench):
    # every eighth symbol, the first of each word, goes from -200 to +200 mV: level 3 and the error slicer high
    assert run(bench, "+inject_every=8")[-1] == ["9eb4", "a"]
