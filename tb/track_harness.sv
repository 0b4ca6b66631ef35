// Closes the tracking loops around a stream of slicer-input voltages.
module track_harness;

    import bench_common::magnitude, bench_common::slicer_name, bench_common::slicer_plusarg;

    // PLUSARGS
    string stream_file, dac_file, out_file, trace_file;
    int    words     = 64000;
    real   noise_mv  = 0.0;
    int    mirror    = 0;
    int    latency   = 3;     // clk250 cycles from a DAC code change to the decisions it affects
    int    dwell     = 256;
    int    outer     = 15;
    int    inner     = 6;
    real   offset_mv [7] = '{default: 0.0};  // per slicer, added to its DAC threshold
    real   gain [7]      = '{default: 1.0};  // per slicer, on its DAC curve
    int    seed          = 0;
    int    checker_from  = 0;     // words with checker_ok low
    int    idle_from     = -1;    // words of 0 mV in place of the stream
    int    idle_words    = 0;
    int    drift_from    = -1;    // stream scaled from 1 to drift_scale over drift_words
    int    drift_words   = 1;
    real   drift_scale   = 1.0;
    string symbol_file;

    // DUT
    logic        clk;
    logic        rst_n = 1'b0;
    logic [15:0] word_in = '0;
    logic [3:0]  err_in = '0;
    logic        start = 1'b0;
    logic [48:0] trip_code;
    logic [48:0] dac_code;
    logic [35:0]  levels;
    logic [1:0]   attempts;
    logic [2:0]   state;
    logic         track_timeout, settled;
    logic         checker_ok = 1'b0;
    logic [15:0]  dut_settle_words;
    logic [255:0] status;

    // The top captures the lane's word on the rising edge, so the harness does the same.
    logic [15:0] word;
    logic [3:0]  err;
    always_ff @(posedge clk) begin
        word <= word_in;
        err  <= err_in;
    end

    logic       loop_write, data_write;
    logic [2:0] loop_slicer, data_slicer;
    logic [6:0] loop_code, data_code;

    fuspam_track dut (
        .clk, .rst_n, .word, .err, .start,
        .stop(1'b0),
        .mirror_mode(mirror != 0),
        .dwell_words(12'(dwell)),
        .trip_code,
        .outer_init(7'(outer)),
        .inner_init(7'(inner)),
        .checker_ok(checker_ok),
        .loop_write, .loop_slicer, .loop_code, .data_write, .data_slicer, .data_code,
        .levels, .state, .attempts, .track_timeout, .settle_words(dut_settle_words), .status
    );

    // The lane's code register, as the top holds it. The loop port wins over the data port.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dac_code <= {7{7'd64}};
        end else begin
            if (data_write) dac_code[7*data_slicer +: 7] <= data_code;
            if (loop_write) dac_code[7*loop_slicer +: 7] <= loop_code;
        end

    assign settled = (state == 3'd3);

    initial begin
        clk = 1'b0;
        forever #2 clk = ~clk;
    end

    // INPUT FILES
    real stream [$];
    int  truth [$];
    int  stream_length;
    real curve [128];
    int  trip [7];

    task automatic read_stream();
        int  fd, count;
        real value;
        fd = $fopen(stream_file, "r");
        if (fd == 0) $fatal(1, "cannot open stream file '%s'", stream_file);
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%f\n", value);
            if (count == 1) stream.push_back(value);
            else if (!$feof(fd)) $fatal(1, "garbled line %0d in stream file", stream.size() + 1);
        end
        $fclose(fd);
        stream_length = stream.size();
        if (stream_length < 16) $fatal(1, "stream file holds %0d symbols", stream_length);
    endtask

    task automatic read_symbols();
        int fd, count, value;
        fd = $fopen(symbol_file, "r");
        if (fd == 0) $fatal(1, "cannot open symbol file '%s'", symbol_file);
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%d\n", value);
            if (count == 1 && value >= 0 && value <= 3) truth.push_back(value);
            else if (!$feof(fd)) $fatal(1, "garbled line %0d in symbol file", truth.size() + 1);
        end
        $fclose(fd);
        if (truth.size() != stream_length) $fatal(1, "symbol file holds %0d symbols, stream %0d", truth.size(), stream_length);
    endtask

    task automatic read_curve();
        int  fd, count, code, lines;
        real value;
        bit  seen [128];
        fd = $fopen(dac_file, "r");
        if (fd == 0) $fatal(1, "cannot open DAC file '%s'", dac_file);
        lines = 0;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%d %f\n", code, value);
            if (count != 2) begin
                if ($feof(fd) && count <= 0) break;
                $fatal(1, "garbled line %0d in DAC file", lines + 1);
            end
            if (code < 0 || code > 127 || seen[code]) $fatal(1, "bad or repeated code %0d in DAC file", code);
            seen[code]  = 1'b1;
            curve[code] = value;
            lines++;
        end
        $fclose(fd);
        if (lines != 128) $fatal(1, "DAC file holds %0d codes, not 128", lines);

        // trip codes
        for (int s = 0; s < 7; s++) begin
            trip[s] = 0;
            for (int c = 1; c < 128; c++)
                if (magnitude(gain[s] * curve[c] + offset_mv[s]) < magnitude(gain[s] * curve[trip[s]] + offset_mv[s]))
                    trip[s] = c;
        end
    endtask

    // NOISE
    noise_source noise ();

    // DAC CURVE
    function automatic real slicer_mv(input logic [48:0] codes, input int s);
        return gain[s] * curve[codes[7*s +: 7]] + offset_mv[s];
    endfunction

    function automatic real level_mv(input logic [8:0] quarter_code);
        int  low;
        real fraction;
        low = int'(quarter_code) / 4;
        fraction = real'(int'(quarter_code) % 4) / 4.0;
        if (low >= 127) return gain[6] * curve[127] + offset_mv[6];
        return gain[6] * (curve[low] + fraction * (curve[low + 1] - curve[low])) + offset_mv[6];
    endfunction

    // SLICER DECISIONS
    logic [48:0] code_history [$];
    longint      symbol_index = 0;

    longint run_symbols = 0, run_errors = 0;

    function automatic real stream_scale(input int word_index);
        if (drift_from < 0 || word_index < drift_from) return 1.0;
        if (word_index >= drift_from + drift_words) return drift_scale;
        return 1.0 + (drift_scale - 1.0) * real'(word_index - drift_from) / real'(drift_words);
    endfunction

    task automatic drive_word(input logic [48:0] codes, input int word_index, input bit count_errors);
        real v;
        logic q0, q1, q2;
        int base, position;
        bit idle;
        idle = idle_from >= 0 && word_index >= idle_from && word_index < idle_from + idle_words;
        for (int i = 0; i < 8; i++) begin
            position = int'(symbol_index % longint'(stream_length));
            v = idle ? 0.0 : stream[position] * stream_scale(word_index);
            if (noise_mv > 0.0) v += noise_mv * noise.gaussian();
            symbol_index++;

            base = (i % 2 == 0) ? 0 : 3;
            q0 = v > slicer_mv(codes, base);
            q1 = v > slicer_mv(codes, base + 1);
            q2 = v > slicer_mv(codes, base + 2);
            word_in[15 - 2*i] = q1;
            word_in[14 - 2*i] = q0 ^ q2;
            if (i % 2 == 0) err_in[3 - i/2] = v > slicer_mv(codes, 6);
            if (count_errors && !idle && truth.size() != 0) begin
                run_symbols++;
                if (int'(q0) + int'(q1) + int'(q2) != truth[position] || (q2 && !q1) || (q1 && !q0)) run_errors++;
            end
        end
    endtask

    // QUANTILE MIDPOINTS
    // On entering RUN each data code is its slicer's quantile midpoint, held inside the core as the
    // threshold's reference plus the slicer's offset, in 1/32 LSB, the offset with the half LSB of the
    // code's rounding. The offsets rotate in a ring whose head belongs to write_slicer. They are read
    // once, there.
    real quantile_midpoint [6], quantile_offset [6];
    bit  quantile_seen;

    always @(posedge clk)
        if (settled && !quantile_seen) begin
            quantile_seen <= 1'b1;
            for (int s = 0; s < 6; s++) begin
                int place;
                place = (s - int'(dut.write_slicer) + 6) % 6;
                quantile_offset[s]   <= real'(dut.offset[place] - 13'sd16) / 32.0;
                quantile_midpoint[s] <= real'(dut.reference[s % 3] + 12'(dut.offset[place] - 13'sd16)) / 32.0;
            end
        end

    // TRACE AND RESULTS
    int trace_fd = 0;

    task automatic write_trace(input int word_index);
        if (trace_fd == 0) return;
        $fwrite(trace_fd, "%0d", word_index);
        for (int k = 0; k < 4; k++) $fwrite(trace_fd, " %.2f", level_mv(levels[9*k +: 9]));
        for (int s = 0; s < 3; s++) $fwrite(trace_fd, " %.2f", slicer_mv(dac_code, s));
        $fwrite(trace_fd, "\n");
    endtask

    function automatic string state_name(input logic [2:0] value);
        case (value)
            3'd0:    return "IDLE";
            3'd1:    return "INIT";
            3'd2:    return "TRACK";
            3'd3:    return "RUN";
            3'd4:    return "FAIL";
            default: return "UNKNOWN";
        endcase
    endfunction

    task automatic write_results(input int settle_words);
        int fd;

        $display("settle_words = %0d", settle_words);
        for (int s = 0; s < 3; s++) $display("threshold%0d_mv = %.2f", s, slicer_mv(dac_code, s));
        for (int s = 0; s < 3; s++) $display("odd_threshold%0d_mv = %.2f", s, slicer_mv(dac_code, s + 3));
        for (int k = 0; k < 4; k++) $display("level%0d_mv = %.2f", k, level_mv(levels[9*k +: 9]));
        $display("attempts = %0d", attempts);
        $display("track_timeout = %0d", track_timeout);
        $display("state = %s", state_name(state));
        $display("dut_settle_words = %0d", dut_settle_words);
        $display("run_symbols = %0d", run_symbols);
        $display("run_symbol_errors = %0d", run_errors);
        $display("rewrites = %0d", status[224 +: 8]);
        $display("restores = %0d", status[232 +: 8]);

        if (out_file == "") return;
        fd = $fopen(out_file, "w");
        if (fd == 0) $fatal(1, "cannot write '%s'", out_file);
        for (int s = 0; s < 7; s++) $fwrite(fd, "dac_%s %0d\n", slicer_name(s), dac_code[7*s +: 7]);
        for (int k = 0; k < 4; k++) $fwrite(fd, "level%0d %.2f\n", k, real'(levels[9*k +: 9]) / 4.0);
        $fwrite(fd, "settle_words %0d\n", settle_words);
        for (int s = 0; s < 7; s++) $fwrite(fd, "trip_%s %0d\n", slicer_name(s), trip_code[7*s +: 7]);
        for (int w = 0; w < 16; w++) $fwrite(fd, "status%0d %0d\n", w, status[16*w +: 16]);
        if (quantile_seen)
            for (int s = 0; s < 6; s++)
                $fwrite(fd, "quantile_%s %.4f\noffset_%s %.4f\n", slicer_name(s), quantile_midpoint[s],
                        slicer_name(s), quantile_offset[s]);
        $fclose(fd);
    endtask

    // RUN
    initial begin
        int settle_words;

        if (!$value$plusargs("stream=%s", stream_file)) $fatal(1, "+stream=FILE is required");
        if (!$value$plusargs("dac=%s", dac_file)) $fatal(1, "+dac=FILE is required");
        if (!$value$plusargs("out=%s", out_file)) out_file = "";
        if (!$value$plusargs("trace=%s", trace_file)) trace_file = "";
        void'($value$plusargs("words=%d", words));
        void'($value$plusargs("noise_mv=%f", noise_mv));
        void'($value$plusargs("mirror=%d", mirror));
        void'($value$plusargs("latency=%d", latency));
        void'($value$plusargs("dwell=%d", dwell));
        void'($value$plusargs("outer=%d", outer));
        void'($value$plusargs("inner=%d", inner));
        for (int s = 0; s < 7; s++) begin
            offset_mv[s] = slicer_plusarg("offset_", s, offset_mv[s]);
            gain[s]      = slicer_plusarg("gain_", s, gain[s]);
        end
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("checker_from=%d", checker_from));
        void'($value$plusargs("idle_from=%d", idle_from));
        void'($value$plusargs("idle_words=%d", idle_words));
        void'($value$plusargs("drift_from=%d", drift_from));
        void'($value$plusargs("drift_words=%d", drift_words));
        void'($value$plusargs("drift_scale=%f", drift_scale));
        if (!$value$plusargs("symbols=%s", symbol_file)) symbol_file = "";
        if (drift_words < 1 || idle_words < 0) $fatal(1, "plusarg out of range");
        noise.reseed(noise.state ^ 32'(seed) * 32'h9e37_79b9);
        if (words < 1 || latency < 0 || dwell < 1 || dwell > 4095 || outer < 0 || outer > 127 || inner < 0 || inner > 127)
            $fatal(1, "plusarg out of range");

        read_stream();
        if (symbol_file != "") read_symbols();
        read_curve();
        for (int s = 0; s < 7; s++) trip_code[7*s +: 7] = 7'(trip[s]);
        if (trace_file != "") begin
            trace_fd = $fopen(trace_file, "w");
            if (trace_fd == 0) $fatal(1, "cannot write '%s'", trace_file);
            $fwrite(trace_fd, "# word level0_mv level1_mv level2_mv level3_mv threshold0_mv threshold1_mv threshold2_mv\n");
        end

        // reset
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        // track
        // Symbols are compared once the codes written on entering RUN have reached the slicers.
        settle_words = -1;
        for (int cycles = 0; cycles < 2 * words; cycles++) begin
            @(negedge clk);
            start = (cycles == 0);
            checker_ok = (cycles / 2 >= checker_from);
            code_history.push_front(dac_code);
            while (code_history.size() > latency + 1) void'(code_history.pop_back());
            drive_word(code_history[code_history.size() - 1], cycles / 2,
                       settled && settle_words >= 0 && cycles > 2 * settle_words + latency + 8);
            if (settled && settle_words < 0) settle_words = (cycles + 1) / 2;
            if (cycles % 128 == 0) write_trace(cycles / 2);
        end

        write_results(settle_words);
        if (trace_fd != 0) $fclose(trace_fd);
        $finish;
    end

endmodule
