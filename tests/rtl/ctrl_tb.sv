// Calibration and training of fuspam_ctrl around a behavioural slicer model on a PRBS7 line.
module ctrl_tb;

    import bench_common::*;

    // PLUSARGS
    real offset_mv [7];
    real gain [7];
    real trim_step_mv  = 1.5;
    real lsb_mv        = 5.4;
    real dac_offset_mv = 0.0;           // threshold of code 64
    real level_mv      = 60.0;          // inner level; the outer one is three times it
    real noise_mv      = 0.0;
    real cal_leak      = 0.0;
    int  latency       = 3;
    int  words         = 0;             // words to run after calibration
    int  skip          = 0;
    int  live          = 0;
    int  registers     = 0;             // register read-back only
    int  abort_at      = 0;             // cycles into CAL before a restart with skip calibration

    // DUT
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] word_in = '0;
    logic [3:0]  err_in = '0;
    logic [48:0] dac_code;
    logic [41:0] trim_code;
    logic        cal;
    logic [31:0] rx_word;
    logic        rx_valid;
    logic [5:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        reg_we;
    logic [15:0] reg_rdata;
    logic        trained, fail;

    fuspam_ctrl dut (.*);

    register_port port (.clk, .reg_rdata, .reg_addr, .reg_wdata, .reg_we);

    always #2 clk = ~clk;

    // NOISE
    noise_source #(.SEED(32'h1234_5678)) noise ();

    // PRBS7 LINE
    logic [6:0] prbs = 7'h7F;

    function automatic logic next_bit();
        logic b;
        b = prbs[6] ^ prbs[5];
        prbs = {prbs[5:0], b};
        return b;
    endfunction

    function automatic real symbol_mv();
        logic msb, lsb;
        msb = next_bit();
        lsb = next_bit();
        case ({msb, lsb})
            2'b00:   return -3.0 * level_mv;
            2'b01:   return -level_mv;
            2'b11:   return level_mv;
            default: return 3.0 * level_mv;
        endcase
    endfunction

    // SLICER MODEL
    logic [48:0] code_pipe [8];
    logic [41:0] trim_pipe [8];
    logic        cal_pipe [8];

    function automatic real threshold_mv(input int s, input logic [48:0] codes, input logic [41:0] trims);
        real curve;
        curve = (real'(int'(codes[7*s +: 7])) - 64.0) * lsb_mv + dac_offset_mv;
        return gain[s] * curve + offset_mv[s] + (real'(int'(trims[6*s +: 6])) - 32.0) * trim_step_mv;
    endfunction

    always @(negedge clk) begin
        logic [48:0] codes;
        logic [41:0] trims;
        logic        muted, q0, q1, q2;
        real         v;
        int          base;

        for (int k = 7; k > 0; k--) begin
            code_pipe[k] = code_pipe[k-1];
            trim_pipe[k] = trim_pipe[k-1];
            cal_pipe[k]  = cal_pipe[k-1];
        end
        code_pipe[0] = dac_code;
        trim_pipe[0] = trim_code;
        cal_pipe[0]  = cal;
        codes = code_pipe[latency];
        trims = trim_pipe[latency];
        muted = cal_pipe[latency];

        for (int i = 0; i < 8; i++) begin
            v = symbol_mv();
            if (muted) v = cal_leak * v;
            v += noise_mv * noise.gaussian();
            base = (i % 2 == 0) ? 0 : 3;
            q0 = v > threshold_mv(base, codes, trims);
            q1 = v > threshold_mv(base + 1, codes, trims);
            q2 = v > threshold_mv(base + 2, codes, trims);
            word_in[15-2*i] <= q1;
            word_in[14-2*i] <= q0 ^ q2;
            if (i % 2 == 0) err_in[3-i/2] <= v > threshold_mv(6, codes, trims);
        end
    end

    // RUN
    initial begin
        logic [15:0] value, status;
        int          cycles;

        for (int s = 0; s < 7; s++) begin
            offset_mv[s] = slicer_plusarg("offset_", s, 0.0);
            gain[s]      = slicer_plusarg("gain_", s, 1.0);
        end
        void'($value$plusargs("trim_step_mv=%f", trim_step_mv));
        void'($value$plusargs("lsb_mv=%f", lsb_mv));
        void'($value$plusargs("dac_offset_mv=%f", dac_offset_mv));
        void'($value$plusargs("level_mv=%f", level_mv));
        void'($value$plusargs("noise_mv=%f", noise_mv));
        void'($value$plusargs("cal_leak=%f", cal_leak));
        void'($value$plusargs("latency=%d", latency));
        void'($value$plusargs("words=%d", words));
        void'($value$plusargs("skip=%d", skip));
        void'($value$plusargs("live=%d", live));
        void'($value$plusargs("registers=%d", registers));
        void'($value$plusargs("abort_at=%d", abort_at));
        if (latency < 0 || latency > 7) $fatal(1, "latency out of range");

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        // register read-back
        if (registers != 0) begin
            for (int address = 0; address < 64; address++) begin
                port.read(6'(address), value);
                $display("reset_%0d = %0d", address, value);
            end
            port.write(DWELL, 16'd300);
            port.write(START_LEVELS, 16'h92B4);
            port.write(TRIM0 + 6'd3, 16'hFFD1);
            port.write(CONTROL, 16'h0016);
            port.write(DAC0, 16'h0055);
            for (int address = 0; address < 64; address++) begin
                port.read(6'(address), value);
                $display("written_%0d = %0d", address, value);
            end
            $finish;
        end

        // calibration
        port.write(CONTROL, 16'(1 | (live << 2) | (skip << 3)));
        if (abort_at > 0) begin
            int cal_cycles;
            repeat (abort_at) @(negedge clk);
            port.write(CONTROL, 16'h0009);
            repeat (4) @(negedge clk);
            cal_cycles = 0;
            repeat (10000) begin
                @(negedge clk);
                if (cal) cal_cycles++;
            end
            $display("cal_cycles_after_restart = %0d", cal_cycles);
        end
        cycles = 0;
        do begin
            port.read(STATUS, status);
            cycles += 2;
        end while (int'(status[2:0]) == CAL && cycles < 20000);
        if (int'(status[2:0]) == CAL) $fatal(1, "still in CAL after %0d cycles", cycles);

        for (int s = 0; s < 7; s++) begin
            port.read(TRIM0 + 6'(s), value);
            $display("trim_%s = %0d", slicer_name(s), value);
        end
        for (int s = 0; s < 7; s++) begin
            port.read(TRIP0 + 6'(s), value);
            $display("trip_%s = %0d", slicer_name(s), value);
        end
        port.read(CAL_FAILED, value);
        $display("cal_failed = %0d", value);
        port.read(CAL_WORDS, value);
        $display("cal_words = %0d", value);
        $display("cal_timeout = %0d", status[5]);
        $display("state_after_cal = %0d", status[2:0]);

        // training
        if (words > 0) begin
            repeat (2 * words) @(negedge clk);
            port.read(STATUS, status);
            $display("state = %0d", status[2:0]);
            $display("trained = %0d", trained);
            $display("attempts = %0d", status[9:8]);
            $display("checker_locked = %0d", status[10]);
            port.read(SETTLE_WORDS, value);
            $display("settle_words = %0d", value);
            for (int s = 0; s < 7; s++) begin
                port.read(DAC0 + 6'(s), value);
                $display("dac_%s = %0d", slicer_name(s), value);
            end
        end
        $finish;
    end

endmodule
