// Register map, slicer names, register port and noise source shared by the logic testbenches.
package bench_common;

    // REGISTER MAP
    // Every bench reads only part of the map, so Verilator's unused-parameter warning is off for it.
    // verilator lint_off UNUSEDPARAM
    localparam logic [5:0] CONTROL      = 6'h00;
    localparam logic [5:0] DWELL        = 6'h01;
    localparam logic [5:0] START_LEVELS = 6'h02;
    localparam logic [5:0] STATUS       = 6'h03;
    localparam logic [5:0] CAL_FAILED   = 6'h04;
    localparam logic [5:0] SETTLE_WORDS = 6'h05;
    localparam logic [5:0] CAL_WORDS    = 6'h06;
    localparam logic [5:0] LEVEL0       = 6'h08;
    localparam logic [5:0] DAC0         = 6'h10;
    localparam logic [5:0] TRIM0        = 6'h18;
    localparam logic [5:0] TRIP0        = 6'h20;
    localparam logic [5:0] ERRORS_LOW   = 6'h28;
    localparam logic [5:0] SYMBOLS_LOW  = 6'h2A;

    // STATUS STATES
    localparam int IDLE = 0, CAL = 1, INIT = 2, TRACK = 3, RUN = 4, FAIL = 5;
    // verilator lint_on UNUSEDPARAM

    // SLICERS
    function automatic string slicer_name(input int s);
        string names [7] = '{"e0", "e1", "e2", "o0", "o1", "o2", "err"};
        return names[s];
    endfunction

    function automatic int slicer_index(input string name);
        for (int s = 0; s < 7; s++)
            if (name == slicer_name(s)) return s;
        return -1;
    endfunction

    // A local takes the value, because Verilator writes an array element given as the target even when
    // the plusarg is absent.
    function automatic real slicer_plusarg(input string prefix, input int s, input real fallback);
        real value;
        return $value$plusargs({prefix, slicer_name(s), "=%f"}, value) ? value : fallback;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

endpackage

// REGISTER PORT
module register_port (
    input  logic        clk,
    input  logic [15:0] reg_rdata,
    output logic [5:0]  reg_addr = '0,
    output logic [15:0] reg_wdata = '0,
    output logic        reg_we = 1'b0
);

    task automatic write(input logic [5:0] address, input logic [15:0] data);
        @(negedge clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we = 1'b0;
    endtask

    task automatic read(input logic [5:0] address, output logic [15:0] data);
        @(negedge clk);
        reg_addr = address;
        reg_we   = 1'b0;
        @(negedge clk);
        data = reg_rdata;
    endtask

    // Sets the address at once, for a caller that samples reg_rdata on every cycle.
    task automatic select(input logic [5:0] address);
        reg_addr = address;
    endtask

endmodule

// NOISE SOURCE
// Own xorshift generator with a fixed seed, so that every run and simulator sees the same noise.
module noise_source #(
    parameter int unsigned SEED = 32'h2545_f491
);

    int unsigned state = SEED;

    // A zero state would stay zero, so it is replaced by the default seed.
    function automatic void reseed(input int unsigned value);
        state = (value == 0) ? SEED : value;
    endfunction

    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return (real'(state >> 8) + 0.5) / 16777216.0;
    endfunction

    function automatic real gaussian();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

endmodule
