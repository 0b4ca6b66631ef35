// Self-checking bench of fuspam_ctrl with its loops closed through the behavioural lane.
module logic_bench;

    import bench_common::*;

    localparam int CAL_TIMEOUT_WORDS = 4096;
    localparam int TRACK_WORDS       = 3 * 20000;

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

    // CASE SETTINGS
    string case_name, scenario, expect_state;
    string stream_file, symbol_file, expect_file, dac_file, default_dac;
    int    mirror, live, outer, inner, dwell;
    int    words_limit, run_words, idle_words, reset_words;
    int    expect_mask, check_targets, prbs, seed;
    int    ramp_words, hold_words, inject_every, dead_words, trip_exact;
    real   ramp_from, ramp_to, wobble;
    int    wobble_words;
    real   expected [string];

    // COUNTS
    int    failures = 0;
    int    cases = 0;
    int    case_failures;
    string missed [$];

    function automatic void check(input bit ok, input string what);
        if (ok) return;
        failures++;
        case_failures++;
        $display("  FAIL %s: %s", case_name, what);
    endfunction

    // A case that hangs or cannot read its inputs did not run, which a listing as a known miss never excuses.
    // The script finds these checks by the words "could not run".
    function automatic void check_runs(input bit ok, input string what);
        check(ok, {"could not run: ", what});
    endfunction

    // GAIN RAMP
    // The stream is scaled from ramp_from to ramp_to over ramp_words words once the ramp is started.
    bit     ramp_running = 1'b0;
    longint ramp_cycle;

    task automatic start_ramp();
        ramp_cycle   = 0;
        ramp_running = ramp_words > 0;
        slicers.stream_gain = ramp_words > 0 ? ramp_from : ramp_to;
    endtask

    always @(negedge clk)
        if (ramp_running) begin
            ramp_cycle++;
            if (ramp_cycle >= 2 * longint'(ramp_words)) begin
                slicers.stream_gain = ramp_to;
                ramp_running = 1'b0;
            end else begin
                slicers.stream_gain = ramp_from + (ramp_to - ramp_from) * real'(ramp_cycle) / real'(2 * ramp_words)
                                    + wobble * $sin(6.283185307179586 * real'(ramp_cycle) / real'(2 * wobble_words));
            end
        end

    // CODE WATCH
    // Largest distance of each data code from the codes held when the watch starts, over every cycle.
    bit          watching = 1'b0;
    logic [48:0] watch_codes;
    int          watch_distance [6];

    task automatic start_watch();
        watch_codes = dac_code;
        for (int s = 0; s < 6; s++) watch_distance[s] = 0;
        watching = 1'b1;
    endtask

    always @(posedge clk)
        if (watching)
            for (int s = 0; s < 6; s++) begin
                int distance;
                distance = int'(dac_code[7*s +: 7]) - int'(watch_codes[7*s +: 7]);
                if (distance < 0) distance = -distance;
                if (distance > watch_distance[s]) watch_distance[s] = distance;
            end

    // COUNTERS
    // The high half is read on both sides of the low half, so that a carry between the reads is seen and
    // the read repeated. at_cycle is the lane cycle of the low half's read.
    task automatic read_counter(input logic [5:0] low_address, output longint value, output longint at_cycle);
        logic [15:0] high, low, again;
        do begin
            port.read(low_address + 6'd1, high);
            port.read(low_address, low);
            at_cycle = slicers.cycle;
            port.read(low_address + 6'd1, again);
        end while (high != again);
        value = longint'({high, low});
    endtask

    // CONTROL AND WAITS
    function automatic logic [15:0] mode_bits();
        logic [15:0] bits = '0;
        bits[1] = mirror != 0;
        bits[2] = live != 0;
        return bits;
    endfunction

    task automatic wait_words(input int count);
        repeat (2 * count) @(negedge clk);
    endtask

    // CASE LINES
    function automatic void split_words(input string line, ref string words [$]);
        int start = -1;
        words.delete();
        for (int i = 0; i <= line.len(); i++) begin
            bit space = (i == line.len()) || line.getc(i) == " " || line.getc(i) == "\t" ||
                        line.getc(i) == "\n" || line.getc(i) == "\r";
            if (!space && start < 0) start = i;
            if (space && start >= 0) begin
                words.push_back(line.substr(start, i - 1));
                start = -1;
            end
        end
    endfunction

    function automatic int slicer_of(input string key, input string prefix);
        if (key.len() <= prefix.len() || key.substr(0, prefix.len() - 1) != prefix) return -1;
        return slicer_index(key.substr(prefix.len(), key.len() - 1));
    endfunction

    function automatic bit apply_setting(input string key, input string value);
        int s;
        case (key)
            "scenario":      scenario = value;
            "expect":        expect_state = value;
            "stream":        stream_file = value;
            "symbols":       symbol_file = value;
            "expectations":  expect_file = value;
            "dac":           dac_file = value;
            "mirror":        mirror = value.atoi();
            "live":          live = value.atoi();
            "outer":         outer = value.atoi();
            "inner":         inner = value.atoi();
            "dwell":         dwell = value.atoi();
            "words":         words_limit = value.atoi();
            "run_words":     run_words = value.atoi();
            "idle_words":    idle_words = value.atoi();
            "reset_words":   reset_words = value.atoi();
            "cal_failed":    expect_mask = value.atoi();
            "targets":       check_targets = value.atoi();
            "prbs":          prbs = value.atoi();
            "seed":          seed = value.atoi();
            "ramp_words":    ramp_words = value.atoi();
            "ramp_from":     ramp_from = value.atoreal();
            "ramp_to":       ramp_to = value.atoreal();
            "hold_words":    hold_words = value.atoi();
            "wobble":        wobble = value.atoreal();
            "wobble_words":  wobble_words = value.atoi();
            "inject_every":  inject_every = value.atoi();
            "dead_words":    dead_words = value.atoi();
            "trip_exact":    trip_exact = value.atoi();
            "noise_mv":      slicers.noise_mv = value.atoreal();
            "cal_leak":      slicers.cal_leak = value.atoreal();
            "trim_step_mv":  slicers.trim_step_mv = value.atoreal();
            "latency":       slicers.latency = value.atoi();
            default: begin
                s = slicer_of(key, "offset_");
                if (s >= 0) begin
                    slicers.offset_mv[s] = value.atoreal();
                    return 1'b1;
                end
                s = slicer_of(key, "gain_");
                if (s >= 0) begin
                    slicers.gain[s] = value.atoreal();
                    return 1'b1;
                end
                return 1'b0;
            end
        endcase
        return 1'b1;
    endfunction

    function automatic bit load_expectations(input string path);
        int    fd, number;
        string line, name;
        real   value;
        expected.delete();
        if (path == "") return 1'b1;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("error: cannot open expectations '%s'", path);
            return 1'b0;
        end
        number = 0;
        while ($fgets(line, fd) > 0) begin
            number++;
            if (slicers.blank_line(line)) continue;
            if (slicers.field_count(line) != 2 || $sscanf(line, "%s %f", name, value) != 2) begin
                $display("error: garbled line %0d in expectations '%s'", number, path);
                $fclose(fd);
                return 1'b0;
            end
            expected[name] = value;
        end
        $fclose(fd);
        return 1'b1;
    endfunction

    // Every expectation is linear in the stream, so it scales with the stream's present gain.
    function automatic real expect_mv(input string key);
        return slicers.stream_gain * expected[key];
    endfunction

    function automatic void defaults();
        scenario      = "train";
        expect_state  = "run";
        stream_file   = "";
        symbol_file   = "";
        expect_file   = "";
        dac_file      = default_dac;
        mirror        = 0;
        live          = 0;
        outer         = -1;
        inner         = -1;
        dwell         = -1;
        words_limit   = CAL_TIMEOUT_WORDS + TRACK_WORDS + 2000;
        run_words     = 4096;
        idle_words    = 8192;
        reset_words   = 1000;
        expect_mask   = 0;
        check_targets = 1;
        prbs          = 1;
        seed          = 0;
        ramp_words    = 0;
        ramp_from     = 1.0;
        ramp_to       = 1.0;
        hold_words    = 4096;
        wobble        = 0.0;
        wobble_words  = 1024;
        inject_every  = 0;
        dead_words    = 1024;
        trip_exact    = 0;
        ramp_running  = 1'b0;
        watching      = 1'b0;
        slicers.noise_mv     = 3.0;
        slicers.cal_leak     = 0.0;
        slicers.trim_step_mv = 2.2;
        slicers.latency      = 3;
        slicers.idle_line    = 1'b0;
        slicers.count_errors = 1'b0;
        slicers.dead_line    = 1'b0;
        slicers.inject       = 1'b0;
        slicers.stream_gain  = 1.0;
        for (int s = 0; s < 7; s++) begin
            slicers.offset_mv[s] = 0.0;
            slicers.gain[s]      = 1.0;
        end
    endfunction

    // RX WORD CHECK
    // rx_word must be two consecutive lane words, older one on top, at one fixed delay.
    bit     rx_checking = 1'b0;
    int     rx_delay = -1;
    longint rx_words = 0, rx_mismatches = 0;

    function automatic logic [31:0] lane_pair(input int delay);
        longint newest = slicers.cycle - 1 - longint'(delay);
        return {slicers.driven[8'(newest - 1)], slicers.driven[8'(newest)]};
    endfunction

    always @(posedge clk) begin
        if (rx_checking && rx_valid) begin
            if (rx_delay < 0)
                for (int delay = 8; delay >= 0; delay--)
                    if (rx_word == lane_pair(delay)) rx_delay = delay;
            if (rx_delay < 0 || rx_word != lane_pair(rx_delay)) rx_mismatches++;
            rx_words++;
        end
    end

    // TRAINING
    int status_word;
    int first_init_cycle, end_cycle, train_cycles;
    bit saw_cal, saw_mute;

    // STATUS is read every cycle, so that a one-cycle INIT is seen too.
    task automatic train(input bit skip_calibration);
        logic [15:0] data;
        int state;
        first_init_cycle = -1;
        end_cycle        = -1;
        saw_cal          = 1'b0;
        saw_mute         = 1'b0;
        port.write(CONTROL, mode_bits() | 16'(skip_calibration) << 3 | 16'h1);
        port.select(STATUS);
        @(negedge clk);
        for (train_cycles = 0; train_cycles < 2 * words_limit; train_cycles++) begin
            @(negedge clk);
            data  = reg_rdata;
            state = int'(data[2:0]);
            if (state == CAL) saw_cal = 1'b1;
            if (state == CAL && cal) saw_mute = 1'b1;
            if ((state == INIT || state == TRACK) && first_init_cycle < 0) begin
                first_init_cycle = train_cycles;
                if (ramp_words > 0 && scenario == "train") start_ramp();
            end
            if (state == RUN || state == FAIL) begin
                end_cycle = train_cycles;
                break;
            end
        end
        status_word = int'(data);
    endtask

    task automatic wait_state(input int wanted, input int limit_words, output bit reached);
        logic [15:0] data;
        reached  = 1'b0;
        port.select(STATUS);
        @(negedge clk);
        for (int cycles = 0; cycles < 2 * limit_words; cycles++) begin
            @(negedge clk);
            data = reg_rdata;
            if (int'(data[2:0]) == wanted) begin
                reached = 1'b1;
                break;
            end
        end
    endtask

    // CHECKS
    // The error slicer's code can move more than once during a read in RUN, so a read may return any
    // code that the port held while the access was in flight. Codes move on rising edges, so sampling
    // them on every falling edge of the access sees each one.
    logic         reading = 1'b0;
    logic [127:0] held_codes [7];

    always @(negedge clk)
        if (reading)
            for (int s = 0; s < 7; s++)
                held_codes[s][dac_code[7*s +: 7]] = 1'b1;

    task automatic check_registers_match_ports();
        logic [15:0] data;
        for (int s = 0; s < 7; s++) begin
            held_codes[s] = '0;
            held_codes[s][dac_code[7*s +: 7]] = 1'b1;
            reading = 1'b1;
            port.read(DAC0 + 6'(s), data);
            reading = 1'b0;
            check(data[15:7] == 9'd0 && held_codes[s][data[6:0]],
                  $sformatf("DAC%0d reads %0d, port holds %0d", s, data, dac_code[7*s +: 7]));
            port.read(TRIM0 + 6'(s), data);
            check(data == 16'(trim_code[6*s +: 6]), $sformatf("TRIM%0d reads %0d, port holds %0d", s, data, trim_code[6*s +: 6]));
        end
    endtask

    task automatic check_calibration(input int mask);
        logic [15:0] data;
        port.read(CAL_FAILED, data);
        check(int'(data) == mask, $sformatf("CAL_FAILED reads 0x%02h, expected 0x%02h", data, mask));
        for (int s = 0; s < 7; s++) begin
            real residual, step;
            int  trim, zero;
            if (mask[s]) continue;
            trim     = int'(trim_code[6*s +: 6]);
            step     = slicers.trim_step_mv;
            residual = slicers.threshold_at(s, 64, trim);
            check(magnitude(residual) <= step,
                  $sformatf("%s trim %0d leaves %.2f mV at code 64 (offset %.1f mV, step %.2f mV)",
                            slicer_name(s), trim, residual, slicers.offset_mv[s], step));
            port.read(TRIP0 + 6'(s), data);
            zero = slicers.zero_code(s);
            check(int'(data) >= zero - 1 && int'(data) <= zero + 1,
                  $sformatf("TRIP%0d reads %0d, the trimmed slicer trips at zero input at code %0d", s, data, zero));

            // Without noise the slicer reads low at zero input from the code above its crossing on, so
            // the crossing must lie within half a code of the middle of the step below TRIP.
            if (trip_exact != 0) begin
                real crossing = slicers.crossing_code(s);
                check(magnitude(crossing - (real'(int'(data)) - 0.5)) <= 0.5,
                      $sformatf("TRIP%0d reads %0d, the noise-free trimmed slicer crosses zero at code %.2f", s, data,
                                crossing));
            end
        end
    endtask

    task automatic check_thresholds();
        for (int s = 0; s < 6; s++) begin
            string bank, key;
            real   value, lsb;
            bank  = (s < 3) ? "e" : "o";
            key   = $sformatf("%s%0d", bank, s % 3);
            value = slicers.threshold_mv(s);
            lsb   = slicers.lsb_mv(s);
            if (expected.exists({"low_", key}))
                check(value > expect_mv({"low_", key}) && value < expect_mv({"high_", key}),
                      $sformatf("threshold %s at %.1f mV is outside its eye (%.1f, %.1f) mV", key, value,
                                expect_mv({"low_", key}), expect_mv({"high_", key})));
            if (check_targets != 0 && expected.exists({"target_", key}))
                check(magnitude(value - expect_mv({"target_", key})) <= lsb + 0.001,
                      $sformatf("threshold %s at %.1f mV is %.2f LSB from the midpoint %.1f mV", key, value,
                                (value - expect_mv({"target_", key})) / lsb, expect_mv({"target_", key})));
        end
    endtask

    task automatic check_levels();
        logic [15:0] data;
        real level [4];
        real lsb = slicers.lsb_mv(6);
        for (int k = 0; k < 4; k++) begin
            port.read(LEVEL0 + 6'(k), data);
            level[k] = slicers.level_mv(data[8:0]);
            if (check_targets != 0 && expected.exists($sformatf("level%0d", k)))
                check(magnitude(level[k] - expect_mv($sformatf("level%0d", k))) <= 2.0 * lsb,
                      $sformatf("LEVEL%0d at %.1f mV, the median of its samples is %.1f mV", k, level[k],
                                expect_mv($sformatf("level%0d", k))));
        end
        check(level[0] < level[1] && level[1] < level[2] && level[2] < level[3],
              $sformatf("levels out of order: %.1f %.1f %.1f %.1f mV", level[0], level[1], level[2], level[3]));
    endtask

    // Counters cleared, then a window of data in RUN
    task automatic check_run_window();
        logic [15:0] low, high;
        longint counted;
        port.write(CONTROL, mode_bits() | 16'h10);
        slicers.symbol_errors    = 0;
        slicers.symbols_compared = 0;
        slicers.count_errors     = 1'b1;
        rx_delay      = -1;
        rx_words      = 0;
        rx_mismatches = 0;
        rx_checking   = 1'b1;
        slicers.injected = 0;
        if (inject_every > 0) begin
            wait_words(64);
            slicers.inject_every = inject_every;
            slicers.inject       = 1'b1;
            wait_words(run_words - 128);
            slicers.inject = 1'b0;
            wait_words(64);
        end else begin
            wait_words(run_words);
        end
        rx_checking          = 1'b0;
        slicers.count_errors = 1'b0;

        if (slicers.symbols.size() != 0) begin
            check(slicers.symbols_compared > 0, "no symbol compared in RUN");
            check(slicers.symbol_errors == slicers.injected,
                  $sformatf("%0d symbol errors in %0d symbols in RUN, %0d injected", slicers.symbol_errors,
                            slicers.symbols_compared, slicers.injected));
        end
        if (inject_every > 0) begin
            check(slicers.injected > 0, "no error injected in RUN");
            $display("  %s: %0d errors injected, the bench counted %0d", case_name, slicers.injected,
                     slicers.symbol_errors);
        end
        check(rx_words >= longint'(run_words) - 1 && rx_words <= longint'(run_words) + 1,
              $sformatf("rx_valid %0d times in %0d words", rx_words, run_words));
        check(rx_mismatches == 0, $sformatf("%0d of %0d rx words are not two lane words in order", rx_mismatches, rx_words));

        if (prbs != 0) begin
            port.read(ERRORS_LOW, low);
            port.read(ERRORS_LOW + 6'd1, high);
            counted = longint'({high, low});
            check(counted == slicers.symbol_errors, $sformatf("ERRORS reads %0d after %0d words in RUN, the bench counted %0d",
                                                              counted, run_words, slicers.symbol_errors));
            port.read(SYMBOLS_LOW, low);
            port.read(SYMBOLS_LOW + 6'd1, high);
            counted = longint'({high, low});
            check(counted >= 16 * longint'(run_words) && counted <= 16 * longint'(run_words) + 128,
                  $sformatf("SYMBOLS reads %0d after %0d words", counted, run_words));
        end
    endtask

    task automatic check_run();
        logic [15:0] data;
        int settle;
        check(int'(status_word[2:0]) == RUN, $sformatf("training ended in state %0d, not RUN", status_word[2:0]));
        if (int'(status_word[2:0]) != RUN) return;
        check(trained && !fail && !cal, "trained, fail and cal pins do not say RUN");
        check(status_word[3] && !status_word[4], $sformatf("STATUS 0x%04h does not say trained", status_word));

        port.read(SETTLE_WORDS, data);
        settle = (end_cycle - first_init_cycle) / 2;
        check(first_init_cycle >= 0, "INIT or TRACK never read in STATUS");
        check(int'(data) > 0 && int'(data) >= settle - 4 && int'(data) <= settle + 4,
              $sformatf("SETTLE_WORDS reads %0d, the bench counted %0d words", data, settle));
        $display("  %s: RUN after %0d words, SETTLE_WORDS %0d", case_name, end_cycle / 2, data);

        check_registers_match_ports();
        check_thresholds();
        check_levels();
        check_run_window();
        port.read(STATUS, data);
        check(int'(data[2:0]) == RUN, $sformatf("left RUN during the data window, STATUS 0x%04h", data));
    endtask

    task automatic check_fail(input bit track_failed);
        logic [15:0] data;
        logic [48:0] codes;
        check(int'(status_word[2:0]) == FAIL, $sformatf("training ended in state %0d, not FAIL", status_word[2:0]));
        if (int'(status_word[2:0]) != FAIL) return;
        check(fail && !trained, "fail and trained pins do not say FAIL");
        check(status_word[4] && !status_word[3], $sformatf("STATUS 0x%04h does not say fail", status_word));
        if (track_failed) begin
            check(status_word[6] == 1'b1, $sformatf("STATUS 0x%04h has no TRACK time-out", status_word));
            check(status_word[9:8] == 2'd2, $sformatf("STATUS shows %0d INIT retries, not 2", status_word[9:8]));
        end
        $display("  %s: FAIL after %0d words, STATUS 0x%04h", case_name, end_cycle / 2, status_word);

        // the codes must hold in FAIL
        codes = dac_code;
        wait_words(1024);
        port.read(STATUS, data);
        check(int'(data[2:0]) == FAIL, $sformatf("left FAIL, STATUS 0x%04h", data));
        check(dac_code[41:0] == codes[41:0], "data codes moved in FAIL");
        for (int s = 0; s < 6; s++)
            check(dac_code[7*s +: 7] != 7'd0 && dac_code[7*s +: 7] != 7'd127,
                  $sformatf("data code %0d ran away to %0d", s, dac_code[7*s +: 7]));
        check_registers_match_ports();
    endtask

    task automatic check_outcome();
        case (expect_state)
            "run":  check_run();
            "fail": check_fail(1'b1);
            // a wrong lock is never accepted, a time-out is
            "safe": begin
                if (int'(status_word[2:0]) == RUN) check_run();
                else check_fail(1'b1);
            end
            default: check(1'b0, $sformatf("unknown expectation '%s'", expect_state));
        endcase
    endtask

    // SCENARIOS
    task automatic configure();
        if (dwell >= 0) begin
            logic [15:0] data;
            port.write(DWELL, 16'(dwell));
            port.read(DWELL, data);
            $display("  %s: DWELL reads %0d after writing %0d", case_name, data, dwell);
            check(int'(data) == (dwell < 64 ? 64 : dwell > 512 ? 512 : dwell),
                  $sformatf("DWELL reads %0d after writing %0d, outside the clamp of 64 to 512 words", data, dwell));
        end
        if (outer >= 0 || inner >= 0) begin
            logic [15:0] data;
            port.read(START_LEVELS, data);
            if (outer >= 0) data[6:0] = 7'(outer);
            if (inner >= 0) data[14:8] = 7'(inner);
            port.write(START_LEVELS, data);
        end
    endtask

    task automatic apply_reset();
        @(negedge clk);
        rst_n = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
    endtask

    task automatic scenario_train();
        configure();
        train(1'b0);
        check_runs(end_cycle >= 0, $sformatf("neither RUN nor FAIL within %0d words", words_limit));
        if (end_cycle < 0) return;
        check(saw_cal, "CAL never read in STATUS");
        check(saw_mute, "cal never high during CAL");
        check_calibration(expect_mask);
        if (ramp_words > 0 && scenario == "train") begin
            check(int'(status_word[2:0]) != RUN || end_cycle >= first_init_cycle + 2 * ramp_words,
                  $sformatf("RUN read %0d words into a gain ramp of %0d words", (end_cycle - first_init_cycle) / 2,
                            ramp_words));
            if (wobble != 0.0)
                $display("  %s: gain %.2f to %.2f and +-%.0f %% every %0d words, over %0d words from the first INIT",
                         case_name, ramp_from, ramp_to, 100.0 * wobble, wobble_words, ramp_words);
            else
                $display("  %s: gain %.2f to %.2f over %0d words from the first INIT", case_name, ramp_from,
                         ramp_to, ramp_words);
        end
        check_outcome();
    endtask

    task automatic scenario_cal_fail();
        configure();
        train(1'b0);
        check(end_cycle >= 0 && end_cycle <= 2 * (CAL_TIMEOUT_WORDS + 256),
              $sformatf("no FAIL within the CAL time-out (ended at cycle %0d)", end_cycle));
        if (end_cycle < 0) return;
        check(int'(status_word[2:0]) == FAIL, $sformatf("calibration ended in state %0d, not FAIL", status_word[2:0]));
        check(status_word[7] == 1'b1, $sformatf("STATUS 0x%04h does not flag a failed slicer", status_word));
        check(status_word[6] == 1'b0, $sformatf("STATUS 0x%04h shows a TRACK time-out", status_word));
        check(fail && !trained, "fail and trained pins do not say FAIL");
        begin
            logic [15:0] data;
            port.read(CAL_FAILED, data);
            check(int'(data) == expect_mask, $sformatf("CAL_FAILED reads 0x%02h, expected 0x%02h", data, expect_mask));
        end
        $display("  %s: FAIL after %0d words, STATUS 0x%04h", case_name, end_cycle / 2, status_word);
        check_registers_match_ports();
    endtask

    task automatic scenario_idle_resume();
        logic [48:0] codes;
        logic [15:0] data;
        scenario_train();
        if (int'(status_word[2:0]) != RUN) return;
        codes = dac_code;
        start_watch();
        slicers.idle_line = 1'b1;
        wait_words(idle_words);
        slicers.idle_line        = 1'b0;
        slicers.symbol_errors    = 0;
        slicers.symbols_compared = 0;
        slicers.count_errors     = 1'b1;
        wait_words(run_words);
        slicers.count_errors = 1'b0;
        watching = 1'b0;
        check(slicers.symbol_errors == 0, $sformatf("%0d symbol errors in %0d symbols after the idle line",
                                                    slicers.symbol_errors, slicers.symbols_compared));
        for (int s = 0; s < 6; s++)
            check(watch_distance[s] <= 1, $sformatf("data code %0d went %0d codes from %0d during or after the idle line",
                                                    s, watch_distance[s], codes[7*s +: 7]));
        for (int s = 0; s < 6; s++)
            check(int'(dac_code[7*s +: 7]) - int'(codes[7*s +: 7]) <= 1 && int'(codes[7*s +: 7]) - int'(dac_code[7*s +: 7]) <= 1,
                  $sformatf("data code %0d moved from %0d to %0d over the idle line", s, codes[7*s +: 7], dac_code[7*s +: 7]));
        port.read(STATUS, data);
        check(int'(data[2:0]) == RUN, $sformatf("left RUN over the idle line, STATUS 0x%04h", data));
    endtask

    // A slow gain drift in RUN, then a hold, after which the thresholds must sit at the scaled midpoints.
    task automatic scenario_drift_in_run();
        scenario_train();
        if (int'(status_word[2:0]) != RUN) return;
        slicers.symbol_errors    = 0;
        slicers.symbols_compared = 0;
        slicers.count_errors     = 1'b1;
        start_ramp();
        wait_words(ramp_words + hold_words);
        slicers.count_errors = 1'b0;
        $display("  %s: gain %.2f to %.2f over %0d words in RUN, then %0d words held", case_name, ramp_from, ramp_to,
                 ramp_words, hold_words);
        check(slicers.symbol_errors == 0, $sformatf("%0d symbol errors in %0d symbols over the drift",
                                                    slicers.symbol_errors, slicers.symbols_compared));
        check_registers_match_ports();
        check_thresholds();
        check_levels();
        check_run_window();
    endtask

    // A dead line after lock decides level 0 on every symbol, which the PRBS7 recurrence accepts.
    task automatic scenario_dead_line();
        logic [15:0] data;
        longint errors_before, errors_after, cycle_before, cycle_after, dead_symbols;
        scenario_train();
        if (int'(status_word[2:0]) != RUN) return;
        slicers.dead_line = 1'b1;
        wait_words(64);
        read_counter(ERRORS_LOW, errors_before, cycle_before);
        wait_words(dead_words);
        read_counter(ERRORS_LOW, errors_after, cycle_after);
        port.read(STATUS, data);
        slicers.dead_line = 1'b0;
        dead_symbols = 8 * (cycle_after - cycle_before);
        $display("  %s: ERRORS rose by %0d over %0d symbols of dead line, STATUS 0x%04h", case_name,
                 errors_after - errors_before, dead_symbols, data);
        check(errors_after - errors_before == dead_symbols,
              $sformatf("ERRORS rose by %0d over %0d symbols of dead line", errors_after - errors_before, dead_symbols));
        check(data[10] == 1'b0, $sformatf("STATUS 0x%04h shows the checker locked on a dead line", data));
    endtask

    task automatic check_reset_values();
        logic [15:0] data;
        check(!trained && !fail && !cal, "trained, fail or cal set after reset");
        port.read(STATUS, data);
        check(data == 16'h0, $sformatf("STATUS reads 0x%04h after reset", data));
        port.read(CONTROL, data);
        check(data == 16'h0, $sformatf("CONTROL reads 0x%04h after reset", data));
        port.read(DWELL, data);
        check(data == 16'd256, $sformatf("DWELL reads %0d after reset", data));
        port.read(START_LEVELS, data);
        check(data == 16'h060F, $sformatf("START_LEVELS reads 0x%04h after reset", data));
        port.read(CAL_FAILED, data);
        check(data == 16'h0, $sformatf("CAL_FAILED reads 0x%04h after reset", data));
        port.read(SETTLE_WORDS, data);
        check(data == 16'h0, $sformatf("SETTLE_WORDS reads %0d after reset", data));
        for (int a = 0; a < 4; a++) begin
            port.read(ERRORS_LOW + 6'(a), data);
            check(data == 16'h0, $sformatf("counter register 0x%02h reads %0d after reset", ERRORS_LOW + 6'(a), data));
        end
    endtask

    task automatic scenario_reset_track();
        bit reached;
        configure();
        port.write(DWELL, 16'd300);
        port.write(CONTROL, mode_bits() | 16'h1);
        wait_state(TRACK, CAL_TIMEOUT_WORDS + 1000, reached);
        check_runs(reached, "TRACK never read in STATUS");
        wait_words(reset_words);
        apply_reset();
        check_reset_values();
        scenario_train();
    endtask

    task automatic scenario_registers();
        logic [15:0] data;
        logic [41:0] trims;
        check_reset_values();

        // read and write
        // a dwell that trains inside the TRACK time-out, which a clamp must leave alone
        port.write(DWELL, 16'h0123);
        port.read(DWELL, data);
        check(data == 16'h0123, $sformatf("DWELL reads 0x%04h after writing 0x0123", data));
        port.write(DWELL, 16'd256);
        port.write(START_LEVELS, 16'hFFFF);
        port.read(START_LEVELS, data);
        check(data == 16'h7F7F, $sformatf("START_LEVELS reads 0x%04h after writing 0xFFFF", data));
        port.write(START_LEVELS, 16'h060F);
        port.write(CONTROL, 16'hFFE6);
        port.read(CONTROL, data);
        check(data == 16'h0006, $sformatf("CONTROL reads 0x%04h after writing 0xFFE6", data));
        port.read(STATUS, data);
        check(data[2:0] == 3'(IDLE), "a write to CONTROL without start left IDLE");
        port.write(CONTROL, 16'h0);
        port.write(STATUS, 16'hFFFF);
        port.read(STATUS, data);
        check(data == 16'h0, $sformatf("STATUS reads 0x%04h after a write", data));
        port.write(DAC0, ~16'(dac_code[6:0]));
        port.read(DAC0, data);
        check(data == 16'(dac_code[6:0]), $sformatf("DAC0 reads %0d after a write to a read-only register", data));

        // trims written by hand, then training without calibration
        for (int s = 0; s < 7; s++) port.write(TRIM0 + 6'(s), 16'hFFC0 | 16'(20 + 3 * s));
        for (int s = 0; s < 7; s++) begin
            port.read(TRIM0 + 6'(s), data);
            check(data == 16'(20 + 3 * s), $sformatf("TRIM%0d reads 0x%04h after writing %0d", s, data, 20 + 3 * s));
            check(trim_code[6*s +: 6] == 6'(20 + 3 * s), $sformatf("trim_code field %0d holds %0d", s, trim_code[6*s +: 6]));
            slicers.offset_mv[s] = -real'(3 * s - 12) * slicers.trim_step_mv;
        end
        trims = trim_code;
        configure();
        train(1'b1);
        check_runs(end_cycle >= 0, $sformatf("neither RUN nor FAIL within %0d words", words_limit));
        if (end_cycle < 0) return;
        check(!saw_cal, "CAL read in STATUS with calibration skipped");
        check(trim_code == trims, "trims changed with calibration skipped");
        for (int s = 0; s < 7; s++) begin
            port.read(TRIP0 + 6'(s), data);
            check(data == 16'd64, $sformatf("TRIP%0d reads %0d with calibration skipped", s, data));
        end
        check_outcome();
    endtask

    // CASES
    task automatic run_case(input string line);
        string words [$];
        bit    ok;
        split_words(line, words);
        if (words.size() == 0) return;
        defaults();
        case_name     = words[0];
        case_failures = 0;
        cases++;
        ok = 1'b1;
        for (int i = 1; i < words.size(); i++) begin
            int split = -1;
            for (int j = 0; j < words[i].len(); j++)
                if (words[i].getc(j) == "=" && split < 0) split = j;
            if (split <= 0 || !apply_setting(words[i].substr(0, split - 1), words[i].substr(split + 1, words[i].len() - 1))) begin
                $display("error: case %s: bad setting '%s'", case_name, words[i]);
                ok = 1'b0;
            end
        end
        $display("case %s (%s)", case_name, scenario);

        // The stream restarts on a rising edge, away from the slicers' falling-edge block. Loaded in the
        // falling edge's time step it would start a word early or late depending on the order of the two
        // blocks, which differs between the first case and the others.
        @(posedge clk);
        if (ok && stream_file != "") ok = slicers.load_stream(stream_file);
        if (ok && symbol_file != "") ok = slicers.load_symbols(symbol_file);
        if (ok) ok = slicers.load_dac(dac_file);
        if (ok) ok = load_expectations(expect_file);
        check_runs(ok, "inputs could not be read");
        slicers.noise.reseed(32'h2545_f491 + 32'(seed));

        if (ok) begin
            apply_reset();
            case (scenario)
                "train":       scenario_train();
                "cal_fail":    scenario_cal_fail();
                "idle_resume": scenario_idle_resume();
                "drift_in_run": scenario_drift_in_run();
                "dead_line":   scenario_dead_line();
                "reset_track": scenario_reset_track();
                "registers":   scenario_registers();
                default:       check_runs(1'b0, $sformatf("unknown scenario '%s'", scenario));
            endcase
        end
        if (case_failures != 0) missed.push_back(case_name);
        $display("case %s %s", case_name, case_failures == 0 ? "passed" : "FAILED");
    endtask

    initial begin
        string case_file, line;
        int    fd;
        if (!$value$plusargs("cases=%s", case_file)) $fatal(1, "+cases=FILE is required");
        if (!$value$plusargs("dac=%s", default_dac)) default_dac = "";
        fd = $fopen(case_file, "r");
        if (fd == 0) $fatal(1, "cannot open case file '%s'", case_file);
        while ($fgets(line, fd) > 0)
            if (!slicers.blank_line(line)) run_case(line);
        $fclose(fd);

        foreach (missed[i]) $display("missed case %s", missed[i]);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
