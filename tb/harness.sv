// Lane training harness: fuspam_ctrl trained through its register port on a stream of slicer-input voltages.
module harness;

    import bench_common::*;
    import "DPI-C" function void exit(input int status);

    // PLUSARGS
    string stream_file, dac_file, offset_file, out_file, trace_file;
    int    words        = 64000;
    int    mirror       = 0;
    real   noise_mv     = 0.0;
    real   trim_step_mv = 1.5;
    real   cal_leak     = 0.0;

    // DUT
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] word_in;
    logic [3:0]  err_in;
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

    fuspam_ctrl dut (
        .clk, .rst_n, .word_in, .err_in, .dac_code, .trim_code, .cal, .rx_word, .rx_valid,
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .trained, .fail
    );

    lane_slicers slicers (.clk, .dac_code, .trim_code, .cal, .word_in, .err_in);

    register_port port (.clk, .reg_rdata, .reg_addr, .reg_wdata, .reg_we);

    always #2 clk = ~clk;

    // DRIVEN CODES
    // The data codes of every cycle, taken at the rising edge that ends it. A STATUS read that returns at
    // the next falling edge shows the state of that same cycle.
    logic [41:0] driven_codes [$];

    always @(posedge clk) driven_codes.push_back(dac_code[41:0]);

    // HELPERS
    function automatic void input_error(input string message);
        $display("error: %s", message);
        exit(1);
    endfunction

    function automatic string state_name(input int state);
        string names [6] = '{"IDLE", "CAL", "INIT", "TRACK", "RUN", "FAIL"};
        return (state >= 0 && state < 6) ? names[state] : "UNKNOWN";
    endfunction

    // TRACE
    int trace_fd = 0;

    task automatic write_trace(input int word_index);
        logic [15:0] data;
        if (trace_fd == 0) return;
        $fwrite(trace_fd, "%0d", word_index);
        for (int k = 0; k < 4; k++) begin
            port.read(LEVEL0 + 6'(k), data);
            $fwrite(trace_fd, " %.2f", slicers.level_mv(data[8:0]));
        end
        for (int s = 0; s < 3; s++) $fwrite(trace_fd, " %.2f", slicers.threshold_mv(s));
        $fwrite(trace_fd, "\n");
    endtask

    // THRESHOLD SETTLE
    // Words from the first INIT to the end of the last cycle in which a data code was more than one code from
    // the code it had when RUN was read. The quantile parks, in which the logic moves data slicers onto their
    // neighbouring levels on purpose, are left out: a cycle counts as a park only when the TRACK phase read
    // before it and the one read after it both show the quantile loops, so polling can only lengthen the figure.
    // The logic writes the data codes back one slicer a cycle after the phase ends, so a park keeps the
    // following WRITE_BACK cycles.
    localparam logic [5:0] TRACK_FLAGS    = 6'h34;
    localparam int         QUANTILE_PHASE = 1;
    localparam int         WRITE_BACK     = 16;

    longint park_first [$], park_last [$];

    function automatic int data_code(input longint cycle, input int s);
        return int'(driven_codes[cycle][7*s +: 7]);
    endfunction

    function automatic bit apart(input int first, input int second);
        return first - second > 1 || second - first > 1;
    endfunction

    function automatic bit in_park(input longint cycle);
        foreach (park_first[p])
            if (cycle >= park_first[p] && cycle <= park_last[p] + longint'(WRITE_BACK)) return 1'b1;
        return 1'b0;
    endfunction

    function automatic int threshold_settle(input longint first_init, input longint run_cycle);
        longint last_off;

        last_off = first_init - 1;
        for (longint k = first_init; k <= run_cycle; k++) begin
            if (in_park(k)) continue;
            for (int s = 0; s < 6; s++)
                if (apart(data_code(k, s), data_code(run_cycle, s))) last_off = k;
        end

        return int'((last_off - first_init + 2) / 2);
    endfunction

    // RESULTS
    task automatic write_results(input logic [15:0] status, input longint first_init, input longint run_cycle);
        logic [15:0] data, failed_mask, settle, calibration;
        real         level [4];
        int          settle_words, threshold_settle_words, cal_words, fd;
        bit          reached;

        for (int k = 0; k < 4; k++) begin
            port.read(LEVEL0 + 6'(k), data);
            level[k] = slicers.level_mv(data[8:0]);
        end
        port.read(CAL_FAILED, failed_mask);
        port.read(SETTLE_WORDS, settle);
        port.read(CAL_WORDS, calibration);

        // without RUN no figure is given that a limit could take
        reached                = int'(status[2:0]) == RUN && first_init >= 0;
        settle_words           = reached ? int'(settle) : -1;
        threshold_settle_words = reached ? threshold_settle(first_init, run_cycle) : -1;
        cal_words              = reached ? int'(calibration) : -1;

        $display("settle_words = %0d", settle_words);
        $display("threshold_settle_words = %0d", threshold_settle_words);
        $display("cal_words = %0d", cal_words);
        $display("state = %s", state_name(int'(status[2:0])));
        for (int s = 0; s < 3; s++) $display("threshold%0d_mv = %.2f", s, slicers.threshold_mv(s));
        for (int s = 0; s < 3; s++) $display("odd_threshold%0d_mv = %.2f", s, slicers.threshold_mv(s + 3));
        for (int k = 0; k < 4; k++) $display("level%0d_mv = %.2f", k, level[k]);
        $display("attempts = %0d", status[9:8]);
        $display("track_timeout = %0d", status[6]);
        $display("cal_failed = %0d", failed_mask[6:0]);

        if (out_file == "") return;
        fd = $fopen(out_file, "w");
        if (fd == 0) input_error($sformatf("cannot write '%s'", out_file));
        for (int s = 0; s < 7; s++) begin
            port.read(DAC0 + 6'(s), data);
            $fwrite(fd, "dac_%s %0d\n", slicer_name(s), data[6:0]);
        end
        for (int s = 0; s < 7; s++) begin
            port.read(TRIM0 + 6'(s), data);
            $fwrite(fd, "trim_%s %0d\n", slicer_name(s), data[5:0]);
        end
        for (int s = 0; s < 7; s++) begin
            port.read(TRIP0 + 6'(s), data);
            $fwrite(fd, "trip_%s %0d\n", slicer_name(s), data[6:0]);
        end
        for (int k = 0; k < 4; k++) $fwrite(fd, "level%0d %.2f\n", k, level[k]);
        $fwrite(fd, "settle_words %0d\n", settle_words);
        $fwrite(fd, "threshold_settle_words %0d\n", threshold_settle_words);
        $fwrite(fd, "cal_words %0d\n", cal_words);
        $fwrite(fd, "state %s\n", state_name(int'(status[2:0])));
        $fwrite(fd, "cal_failed %0d\n", failed_mask[6:0]);
        $fwrite(fd, "track_timeout %0d\n", status[6]);
        $fclose(fd);
    endtask

    // RUN
    initial begin
        logic [15:0] status, flags;
        bit          quantile, was_quantile;
        longint      first, next_trace, last_read, flags_read, first_init, run_cycle;

        if (!$value$plusargs("stream=%s", stream_file)) input_error("+stream=FILE is required");
        if (!$value$plusargs("dac=%s", dac_file)) input_error("+dac=FILE is required");
        if (!$value$plusargs("offsets=%s", offset_file)) offset_file = "";
        if (!$value$plusargs("out=%s", out_file)) out_file = "";
        if (!$value$plusargs("trace=%s", trace_file)) trace_file = "";
        void'($value$plusargs("words=%d", words));
        void'($value$plusargs("noise_mv=%f", noise_mv));
        void'($value$plusargs("mirror=%d", mirror));
        void'($value$plusargs("trim_step_mv=%f", trim_step_mv));
        void'($value$plusargs("cal_leak=%f", cal_leak));
        if (words < 1 || noise_mv < 0.0 || trim_step_mv <= 0.0 || cal_leak < 0.0)
            input_error("plusarg out of range");

        if (!slicers.load_stream(stream_file)) exit(1);
        if (!slicers.load_dac(dac_file)) exit(1);
        if (offset_file != "" && !slicers.load_offsets(offset_file)) exit(1);
        slicers.noise_mv     = noise_mv;
        slicers.trim_step_mv = trim_step_mv;
        slicers.cal_leak     = cal_leak;
        if (trace_file != "") begin
            trace_fd = $fopen(trace_file, "w");
            if (trace_fd == 0) input_error($sformatf("cannot write '%s'", trace_file));
            $fwrite(trace_fd, "# word level0_mv level1_mv level2_mv level3_mv threshold0_mv threshold1_mv threshold2_mv\n");
        end

        // reset and start
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        port.write(CONTROL, (mirror != 0) ? 16'h0003 : 16'h0001);

        // train
        // INIT is taken to begin in the cycle after the last read that did not show it, so trace reads
        // between two STATUS reads can only lengthen the threshold settle.
        status     = '0;
        first      = slicers.cycle;
        next_trace = 0;
        last_read  = longint'(driven_codes.size()) - 1;
        first_init = -1;
        run_cycle  = -1;
        flags_read   = -1;
        was_quantile = 1'b0;
        while (slicers.cycle - first < 2 * longint'(words)) begin
            if (slicers.cycle - first >= next_trace) begin
                write_trace(int'((slicers.cycle - first) / 2));
                next_trace += 128;
            end
            port.read(STATUS, status);
            if (first_init < 0 && int'(status[2:0]) >= INIT && int'(status[2:0]) <= RUN)
                first_init = last_read + 1;
            last_read = longint'(driven_codes.size()) - 1;
            if (int'(status[2:0]) == RUN) run_cycle = last_read;
            if (int'(status[2:0]) == RUN || int'(status[2:0]) == FAIL) break;

            // park bookkeeping
            port.read(TRACK_FLAGS, flags);
            quantile = int'(status[2:0]) == TRACK && int'(flags[13:12]) == QUANTILE_PHASE;
            if (quantile && was_quantile) begin
                if (park_last.size() != 0 && park_last[park_last.size() - 1] == flags_read) begin
                    park_last[park_last.size() - 1] = longint'(driven_codes.size()) - 1;
                end else begin
                    park_first.push_back(flags_read + 1);
                    park_last.push_back(longint'(driven_codes.size()) - 1);
                end
            end
            was_quantile = quantile;
            flags_read   = longint'(driven_codes.size()) - 1;
        end

        write_results(status, first_init, run_cycle);
        if (trace_fd != 0) $fclose(trace_fd);
        exit(int'(status[2:0]) == RUN ? 0 : 3);
    end

endmodule
