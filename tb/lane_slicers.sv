// Behavioural slicers and deserializer of the lane, driven by a stream of slicer-input voltages.
module lane_slicers (
    input  logic        clk,
    input  logic [48:0] dac_code,
    input  logic [41:0] trim_code,
    input  logic        cal,
    output logic [15:0] word_in,
    output logic [3:0]  err_in
);

    import bench_common::magnitude, bench_common::slicer_index, bench_common::slicer_name;

    localparam int SLICERS = 7;
    localparam int CODES   = 128;
    localparam real DEAD_MV = -10000.0;  // below every DAC code

    // SETTINGS
    real stream [$];
    int  symbols [$];                  // sent level of each stream entry, empty when unknown
    real curve [SLICERS][CODES];
    real offset_mv [SLICERS];
    real gain [SLICERS];
    real trim_step_mv = 1.5;
    real cal_leak     = 0.0;
    real noise_mv     = 0.0;
    int  latency      = 3;             // clk250 cycles from a code change to the decisions
    bit  idle_line    = 1'b0;          // the line rests at 0 mV, noise only
    real stream_gain  = 1.0;           // scales the stream, for gain drift
    bit  dead_line    = 1'b0;          // every slicer decides low, level 0 on every symbol
    int  inject_every = 0;             // symbols between injected errors
    bit  inject       = 1'b0;

    // RESULTS
    bit     count_errors = 1'b0;
    longint symbol_errors = 0;
    longint symbols_compared = 0;
    longint injected = 0;
    longint symbol_index = 0;
    longint cycle = 0;
    logic [15:0] driven [256];         // word_in of each cycle, indexed by cycle mod 256

    initial begin
        word_in = '0;
        err_in  = '0;
        for (int s = 0; s < SLICERS; s++) begin
            offset_mv[s] = 0.0;
            gain[s]      = 1.0;
        end
    end

    // INPUT FILES
    function automatic bit blank_line(input string line);
        for (int i = 0; i < line.len(); i++) begin
            if (line.getc(i) == "#") return 1'b1;
            if (line.getc(i) != " " && line.getc(i) != "\t" && line.getc(i) != "\n" && line.getc(i) != "\r")
                return 1'b0;
        end
        return 1'b1;
    endfunction

    function automatic int field_count(input string line);
        int  count = 0;
        bit  in_field = 1'b0;
        for (int i = 0; i < line.len(); i++) begin
            bit space = line.getc(i) == " " || line.getc(i) == "\t" || line.getc(i) == "\n" || line.getc(i) == "\r";
            if (!space && !in_field) count++;
            in_field = !space;
        end
        return count;
    endfunction

    function automatic bit load_stream(input string path);
        int    fd, count, number;
        string line;
        real   value;
        stream.delete();
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("error: cannot open stream file '%s'", path);
            return 1'b0;
        end
        number = 0;
        while ($fgets(line, fd) > 0) begin
            number++;
            if (blank_line(line)) continue;
            count = $sscanf(line, "%f", value);
            if (count != 1 || field_count(line) != 1) begin
                $display("error: garbled line %0d in stream file '%s'", number, path);
                $fclose(fd);
                return 1'b0;
            end
            stream.push_back(value);
        end
        $fclose(fd);
        if (stream.size() < 16 || stream.size() % 2 != 0) begin
            $display("error: stream file '%s' holds %0d symbols, not an even number of at least 16", path,
                     stream.size());
            return 1'b0;
        end
        symbols.delete();
        symbol_index = 0;
        return 1'b1;
    endfunction

    function automatic bit load_symbols(input string path);
        int    fd, count, number, level;
        string line;
        symbols.delete();
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("error: cannot open symbol file '%s'", path);
            return 1'b0;
        end
        number = 0;
        while ($fgets(line, fd) > 0) begin
            number++;
            if (blank_line(line)) continue;
            count = $sscanf(line, "%d", level);
            if (count != 1 || field_count(line) != 1 || level < 0 || level > 3) begin
                $display("error: garbled line %0d in symbol file '%s'", number, path);
                $fclose(fd);
                return 1'b0;
            end
            symbols.push_back(level);
        end
        $fclose(fd);
        if (symbols.size() != stream.size()) begin
            $display("error: %0d symbols for %0d stream entries", symbols.size(), stream.size());
            return 1'b0;
        end
        return 1'b1;
    endfunction

    // Two layouts: "code threshold" for every slicer, or "code e0 e1 e2 o0 o1 o2 err".
    function automatic bit load_dac(input string path);
        int    fd, count, number, lines, code, layout;
        string line;
        real   value [SLICERS];
        bit    seen [CODES];
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("error: cannot open DAC file '%s'", path);
            return 1'b0;
        end
        number = 0;
        lines  = 0;
        layout = 0;
        while ($fgets(line, fd) > 0) begin
            number++;
            if (blank_line(line)) continue;
            // $sscanf returns -1 under Verilator when the line ends before the format, so the fields are counted first.
            count = field_count(line);
            if (count == 2)
                count = $sscanf(line, "%d %f", code, value[0]);
            else if (count == 8)
                count = $sscanf(line, "%d %f %f %f %f %f %f %f", code, value[0], value[1], value[2], value[3],
                                value[4], value[5], value[6]);
            if ((count != 2 && count != 8) || (layout != 0 && count != layout)) begin
                $display("error: garbled line %0d in DAC file '%s'", number, path);
                $fclose(fd);
                return 1'b0;
            end
            layout = count;
            if (code < 0 || code >= CODES || seen[code]) begin
                $display("error: bad or repeated code %0d in DAC file '%s'", code, path);
                $fclose(fd);
                return 1'b0;
            end
            seen[code] = 1'b1;
            for (int s = 0; s < SLICERS; s++) curve[s][code] = (layout == 2) ? value[0] : value[s];
            lines++;
        end
        $fclose(fd);
        if (lines != CODES) begin
            $display("error: DAC file '%s' holds %0d codes, not 128", path, lines);
            return 1'b0;
        end
        for (int s = 0; s < SLICERS; s++)
            if (curve[s][CODES-1] - curve[s][0] < 20.0) begin
                $display("error: DAC curve of %s in '%s' does not rise by 20 mV over its codes", slicer_name(s), path);
                return 1'b0;
            end
        return 1'b1;
    endfunction

    // Lines "e0 OFFSET_MV [GAIN]"; slicers not named keep offset 0 and gain 1.
    function automatic bit load_offsets(input string path);
        int    fd, count, number, s;
        string line, name;
        real   offset, scale;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("error: cannot open offset file '%s'", path);
            return 1'b0;
        end
        number = 0;
        while ($fgets(line, fd) > 0) begin
            number++;
            if (blank_line(line)) continue;
            scale = 1.0;
            count = field_count(line);
            if (count == 2)
                count = $sscanf(line, "%s %f", name, offset);
            else if (count == 3)
                count = $sscanf(line, "%s %f %f", name, offset, scale);
            s = slicer_index(name);
            if (count < 2 || count > 3 || s < 0 || scale <= 0.0) begin
                $display("error: garbled line %0d in offset file '%s'", number, path);
                $fclose(fd);
                return 1'b0;
            end
            offset_mv[s] = offset;
            gain[s]      = scale;
        end
        $fclose(fd);
        return 1'b1;
    endfunction

    // NOISE
    noise_source noise ();

    // THRESHOLDS
    function automatic real threshold_at(input int s, input int code, input int trim);
        return gain[s] * curve[s][code] + offset_mv[s] + real'(trim - 32) * trim_step_mv;
    endfunction

    function automatic real threshold_mv(input int s);
        return threshold_at(s, int'(dac_code[7*s +: 7]), int'(trim_code[6*s +: 6]));
    endfunction

    // A level held as a code with two fractional bits, seen through the error slicer
    function automatic real level_mv(input logic [8:0] quarter_code);
        int  low;
        real fraction, lower, upper;
        low      = int'(quarter_code) / 4;
        fraction = real'(int'(quarter_code) % 4) / 4.0;
        lower    = threshold_at(6, low, int'(trim_code[41:36]));
        if (low >= CODES - 1) return lower;
        upper = threshold_at(6, low + 1, int'(trim_code[41:36]));
        return lower + fraction * (upper - lower);
    endfunction

    function automatic real lsb_mv(input int s);
        return gain[s] * (curve[s][CODES-1] - curve[s][0]) / real'(CODES - 1);
    endfunction

    // Code at which the trimmed slicer trips at zero input
    function automatic int zero_code(input int s);
        int best = 0;
        int trim = int'(trim_code[6*s +: 6]);
        for (int c = 1; c < CODES; c++) begin
            real here, there;
            here  = threshold_at(s, c, trim);
            there = threshold_at(s, best, trim);
            if (magnitude(here) < magnitude(there)) best = c;
        end
        return best;
    endfunction

    // Code at which the trimmed threshold crosses 0 mV, interpolated between codes
    function automatic real crossing_code(input int s);
        int trim = int'(trim_code[6*s +: 6]);
        for (int c = 1; c < CODES; c++) begin
            real below, above;
            below = threshold_at(s, c - 1, trim);
            above = threshold_at(s, c, trim);
            if (below < 0.0 && above >= 0.0) return real'(c - 1) + (0.0 - below) / (above - below);
        end
        return threshold_at(s, 0, trim) >= 0.0 ? 0.0 : real'(CODES - 1);
    endfunction

    // DECISIONS
    logic [48:0] code_history [$];
    logic [41:0] trim_history [$];
    logic        cal_history [$];

    task automatic decide_word(input logic [48:0] codes, input logic [41:0] trims, input logic muted);
        real  v;
        logic q [3];
        int   base, position, decided;
        for (int i = 0; i < 8; i++) begin
            position = int'(symbol_index % longint'(stream.size()));
            v = idle_line ? 0.0 : stream_gain * stream[position];

            // An injected error sends the mirror level (3 - k), which always decides another symbol.
            if (inject && inject_every > 0 && symbol_index % longint'(inject_every) == 0) begin
                v = -v;
                injected++;
            end
            if (muted) v = cal_leak * v;
            if (noise_mv > 0.0) v += noise_mv * noise.gaussian();
            if (dead_line) v = DEAD_MV;
            symbol_index++;

            base = (i % 2 == 0) ? 0 : 3;
            for (int k = 0; k < 3; k++)
                q[k] = v > threshold_at(base + k, int'(codes[7*(base+k) +: 7]), int'(trims[6*(base+k) +: 6]));
            word_in[15 - 2*i] = q[1];
            word_in[14 - 2*i] = q[0] ^ q[2];
            if (i % 2 == 0) err_in[3 - i/2] = v > threshold_at(6, int'(codes[48:42]), int'(trims[41:36]));

            // own symbol count (a bubble in the thermometer is an error)
            if (count_errors && !muted && symbols.size() != 0 && !idle_line) begin
                case ({q[2], q[1], q[0]})
                    3'b000:  decided = 0;
                    3'b001:  decided = 1;
                    3'b011:  decided = 2;
                    3'b111:  decided = 3;
                    default: decided = -1;
                endcase
                symbols_compared++;
                if (decided != symbols[position]) symbol_errors++;
            end
        end
    endtask

    always @(negedge clk) begin
        code_history.push_front(dac_code);
        trim_history.push_front(trim_code);
        cal_history.push_front(cal);
        while (code_history.size() > latency + 1) begin
            void'(code_history.pop_back());
            void'(trim_history.pop_back());
            void'(cal_history.pop_back());
        end
        if (stream.size() != 0)
            decide_word(code_history[code_history.size() - 1], trim_history[trim_history.size() - 1],
                        cal_history[cal_history.size() - 1]);
        driven[8'(cycle)] = word_in;
        cycle++;
    end

endmodule
