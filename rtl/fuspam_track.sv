// Level tracking and threshold placement for the fuspam PAM4 lane.
module fuspam_track #(
    parameter int SETTLE_WORDS          = 2048,   // exit window, a power of two
    parameter int SETTLE_BAND           = 2,      // LSB around the window average
    parameter int DRIFT_BAND            = 1,      // LSB between the window halves
    parameter int TIMEOUT_WORDS         = 20000,
    parameter int RETRIES               = 2,
    parameter int RETRY_OUTER           = 8,      // LSB added to the start levels per retry
    parameter int RETRY_INNER           = 3,
    parameter int RETRY_OUTER_MAX       = 27,     // (outer + inner)/2 stays near 100 mV at 5.4 mV/LSB
    parameter int RETRY_INNER_MAX       = 10,
    parameter int BLANK_CYCLES          = 16,
    parameter int VOTES                 = 4,      // net error votes per quarter LSB step
    parameter int MIRROR_VOTES          = 1,
    parameter int STARVE_STEP           = 4,      // LSB per rotation
    parameter int QUANTILE_SETTLE       = 128,    // cycles of a park before its average
    parameter int QUANTILE_AVERAGE      = 256,    // cycles, a power of two
    parameter int QUANTILE_VOTES        = 2,      // weighted votes per step
    parameter int QUANTILE_COARSE       = 64,     // cycles of a park with 1 LSB steps
    parameter int REWRITE_BAND          = 48      // 1/64 LSB
) (
    input  logic         clk,
    input  logic         rst_n,

    input  logic [15:0]  word,          // captured by the top
    input  logic [3:0]   err,

    input  logic         start,
    input  logic         mirror_mode,
    input  logic [15:0]  dwell_words,
    input  logic [48:0]  trip_code,
    input  logic [6:0]   outer_init,    // LSB from the error slicer's trip code
    input  logic [6:0]   inner_init,
    input  logic         checker_ok,

    output logic [48:0]  dac_code,
    output logic [35:0]  levels,        // L3..L0, codes with two fractional bits
    output logic [2:0]   state,
    output logic [1:0]   attempts,
    output logic         track_timeout,
    output logic [15:0]  settle_words,
    output logic [255:0] status
);

    // STATES
    localparam logic [2:0] IDLE  = 3'd0;
    localparam logic [2:0] INIT  = 3'd1;
    localparam logic [2:0] TRACK = 3'd2;
    localparam logic [2:0] RUN   = 3'd3;
    localparam logic [2:0] FAIL  = 3'd4;

    // TRACK phases
    localparam logic [1:0] LEVELS   = 2'd0;
    localparam logic [1:0] QUANTILE = 2'd1;
    localparam logic [1:0] CONFIRM  = 2'd2;

    localparam int CODE_MAX_Q     = 127 * 4;
    localparam int TIMEOUT_CYCLES = 2 * TIMEOUT_WORDS;
    localparam int STEP_Q         = 4 * STARVE_STEP;
    localparam int BLOCK_CYCLES   = SETTLE_WORDS;            // half of the window
    localparam int BLOCK_SHIFT    = $clog2(BLOCK_CYCLES);
    localparam int PARK_CYCLES    = QUANTILE_SETTLE + QUANTILE_AVERAGE;
    localparam int PARK_BITS      = $clog2(PARK_CYCLES);
    localparam int PARKS          = 24;
    localparam int AVERAGE_SHIFT  = $clog2(QUANTILE_AVERAGE);
    localparam int FINE_BAND      = 64 * SETTLE_BAND;
    localparam int FINE_DRIFT     = 64 * DRIFT_BAND;

    // Levels and sublevels are in quarter LSB, averages, references and offsets in 1/64 LSB ("fine").
    typedef logic signed [12:0] wide_t;
    typedef logic signed [17:0] fine_t;

    function automatic logic signed [10:0] clamp_level(input wide_t value, input wide_t low, input wide_t high);
        if (value < low)  return 11'(low);
        if (value > high) return 11'(high);
        return 11'(value);
    endfunction

    function automatic logic [6:0] clamp_code(input wide_t value);
        if (value < 0)   return 7'd0;
        if (value > 127) return 7'd127;
        return 7'(value);
    endfunction

    function automatic logic [6:0] fine_code(input fine_t value);
        fine_t rounded;
        rounded = (value + 18'sd32) >>> 6;
        if (rounded < 0)   return 7'd0;
        if (rounded > 127) return 7'd127;
        return 7'(rounded);
    endfunction

    function automatic wide_t code_value(input logic [6:0] code);
        return wide_t'({6'b0, code});
    endfunction

    function automatic fine_t magnitude(input fine_t value);
        return value < 0 ? -value : value;
    endfunction

    function automatic logic [7:0] quarter_lsb(input fine_t value);
        if (value < 0)    return 8'd0;
        if (value > 4095) return 8'd255;
        return 8'(value >>> 4);
    endfunction

    function automatic logic [7:0] larger_byte(input logic [7:0] first, input logic [7:0] second);
        return first > second ? first : second;
    endfunction

    function automatic logic [7:0] saturate_byte(input fine_t value);
        if (value > 127)  return 8'sd127;
        if (value < -128) return -8'sd128;
        return 8'(value);
    endfunction

    logic [3:0] level_ok, starved;
    logic [1:0] dwell_level;
    logic [1:0] phase;
    logic       loops_active;

    assign loops_active = (state == TRACK && phase != QUANTILE) || state == RUN;

    // TRIP CODES
    logic [6:0] trip [7];
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            for (int s = 0; s < 7; s++)
                trip[s] <= 7'd64;
        else
            for (int s = 0; s < 7; s++)
                trip[s] <= trip_code[7*s +: 7];

    // SYMBOL DECODE
    function automatic logic [1:0] gray_level(input logic [1:0] gray);
        case (gray)
            2'b00:   return 2'd0;
            2'b01:   return 2'd1;
            2'b11:   return 2'd2;
            default: return 2'd3;
        endcase
    endfunction

    logic [1:0] symbol [8];
    logic [1:0] last_odd;
    always_comb
        for (int i = 0; i < 8; i++)
            symbol[i] = gray_level(word[15-2*i -: 2]);

    // PATTERN FILTER
    // With the split on, the first half of a dwell takes predecessor k and the second half 3-k. It is on
    // in mirror mode, and in both modes once the quantile loops have run, because in normal mode a large
    // first post-cursor leaves the median of a level anywhere in the gap between its middle clusters.
    logic       half;
    logic       split;
    logic       quantile_done;
    logic [1:0] wanted_previous;
    logic [2:0] count_up, count_down;
    logic [2:0] count_up_q, count_down_q;
    always_comb begin
        logic [1:0] previous;
        logic       take;
        wanted_previous = half ? 2'd3 - dwell_level : dwell_level;
        count_up   = '0;
        count_down = '0;
        for (int j = 0; j < 4; j++) begin
            previous = (j == 0) ? last_odd : symbol[2*j-1];
            take = (symbol[2*j] == dwell_level) && (!split || previous == wanted_previous);
            if (take && err[3-j])  count_up++;
            if (take && !err[3-j]) count_down++;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            split        <= 1'b0;
            count_up_q   <= '0;
            count_down_q <= '0;
        end else begin
            split        <= mirror_mode || quantile_done;
            count_up_q   <= count_up;
            count_down_q <= count_down;
        end

    // LEVELS
    // Each level is the mean of two sublevels, in quarter LSB relative to the error slicer's trip code.
    // The sublevels move together in normal mode and apart in mirror mode.
    logic signed [10:0] sublevel [8];      // index 2k + half
    logic signed [11:0] level_pair [4];    // twice the level
    logic signed [12:0] midpoint_now [3];  // 1/16 LSB
    logic signed [12:0] midpoint_q [3];
    wide_t level_floor, level_ceiling;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            level_floor   <= -13'sd256;
            level_ceiling <= 13'sd252;
        end else begin
            level_floor   <= -(code_value(trip[6]) <<< 2);
            level_ceiling <= wide_t'(CODE_MAX_Q) - (code_value(trip[6]) <<< 2);
        end

    always_comb
        for (int t = 0; t < 3; t++)
            midpoint_now[t] = 13'(level_pair[t]) + 13'(level_pair[t+1]);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int k = 0; k < 4; k++)
                level_pair[k] <= '0;
            for (int t = 0; t < 3; t++)
                midpoint_q[t] <= '0;
        end else begin
            for (int k = 0; k < 4; k++)
                level_pair[k] <= 12'(sublevel[2*k]) + 12'(sublevel[2*k+1]);
            for (int t = 0; t < 3; t++)
                midpoint_q[t] <= midpoint_now[t];
        end

    // ERROR SLICER CODE
    logic [6:0] error_code;
    logic signed [10:0] dwell_sublevel;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dwell_sublevel <= '0;
            error_code     <= 7'd64;
        end else begin
            dwell_sublevel <= sublevel[{dwell_level, half}];
            error_code     <= clamp_code(code_value(trip[6]) + ((wide_t'(dwell_sublevel) + 13'sd2) >>> 2));
        end

    // DWELL TIMING
    // The dwell length and mode are register settings, so the derived limits are registered
    // to keep them off the loop paths.
    logic [15:0] half_cycles, half_length, last_cycle;
    logic [7:0]  blank_count;
    logic        half_end;

    assign half_length = (dwell_words > 16'(BLANK_CYCLES + 4)) ? dwell_words : 16'(BLANK_CYCLES + 4);

    // UPDATE COUNTS
    logic [15:0] updates, first_half_updates, required;
    logic [15:0] update_count [4];
    logic        first_half_short, short;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last_cycle <= 16'(BLANK_CYCLES + 3);
            required   <= '0;
        end else begin
            last_cycle <= half_length - 1'b1;
            required   <= split ? (half_length - 16'(BLANK_CYCLES)) >> 4
                                : (half_length - 16'(BLANK_CYCLES)) >> 2;
        end

    assign short = (updates < required) || first_half_short;

    // LOOP STEP
    logic signed [7:0] votes, vote_sum, vote_limit;
    logic        suspended, step_up, step_down;
    logic [7:0]  step_mask, dwell_mask;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            vote_limit <= 8'(VOTES);
        else
            vote_limit <= split ? 8'(MIRROR_VOTES) : 8'(VOTES);

    assign vote_sum   = votes + $signed({5'b0, count_up_q}) - $signed({5'b0, count_down_q});
    assign suspended  = (dwell_level == 2'd0 && starved[1]) || (dwell_level == 2'd3 && starved[2]);

    always_comb
        for (int n = 0; n < 8; n++)
            dwell_mask[n] = (n / 2 == int'(dwell_level)) && (!split || n % 2 == int'(half));

    // BLOCK AVERAGES
    // The exit window is two blocks. Each block sums every sublevel and keeps the extremes of each
    // midpoint. The evaluation after a block end is spread over registered stages, because one
    // compare chain over all thresholds misses 250 MHz at the slow library by far.
    fine_t              sublevel_average [8];
    logic signed [12:0] running_low [3], running_high [3];
    logic signed [12:0] last_low [3], last_high [3], previous_low [3], previous_high [3];
    logic signed [12:0] window_low [3], window_high [3];
    fine_t              block_mid [3], previous_mid [3], window_mid [3];
    fine_t              drift_step [3], reference_step [3], drift [3], spread [3];
    fine_t              spread_above [3], spread_below [3];
    logic [7:0]         drift_q [3], spread_q [3];
    logic [2:0]         moved;
    logic               quota_good;
    logic [BLOCK_SHIFT-1:0] block_count;
    logic               block_last, block_first;
    logic [1:0]         blocks_seen;
    logic [6:0]         evaluate;
    fine_t              level_average [4];
    logic signed [10:0] sublevel_q [8];
    logic               running_short, last_short, previous_short;
    logic               window_good, block_good;
    logic signed [10:0] good_sublevel [8];
    logic [7:0]         rewrites, restores;
    logic [7:0]         worst_spread, worst_drift;  // quarter LSB

    // CODE REFERENCES
    // A data code is the reference midpoint plus a base, which is the error slicer's trip code
    // plus the slicer's own offset, both registered because they change only between phases.
    fine_t       reference [3];
    fine_t       offset [6], rebased_offset [6];
    fine_t       code_base [6];
    logic        reference_follows;
    logic [6:0]  data_code [6];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            for (int s = 0; s < 6; s++)
                code_base[s] <= 18'sd4096;
        else
            for (int s = 0; s < 6; s++)
                code_base[s] <= (fine_t'(trip[6]) <<< 6) + offset[s];

    always_comb
        for (int s = 0; s < 6; s++)
            data_code[s] = fine_code(code_base[s] + reference[s % 3]);

    // BLOCK SUMS
    // The sums run a cycle behind the loops, on registered copies of the sublevels and of the block
    // controls, to keep the wide adders away from the state decode. A block holds exactly BLOCK_CYCLES
    // samples, because the sample of its last cycle opens the next one. Each sum adds the sublevel plus
    // 512 (always positive) into an 11-bit lower part whose carry is registered and added to the upper
    // part a cycle later, because a single adder of the whole width missed 3.8 ns.
    logic                   sum_enable, sum_last, sum_clear, block_done;
    logic [10:0]            sum_low [8];
    logic [BLOCK_SHIFT-2:0] sum_high [8];
    logic [7:0]             sum_carry;
    logic [9:0]             sum_sample [8];
    logic [11:0]            sum_next [8];
    logic [BLOCK_SHIFT+9:0] sum_total [8];

    always_comb
        for (int n = 0; n < 8; n++) begin
            sum_sample[n] = 10'(sublevel_q[n] + 11'sd512);
            sum_next[n]   = {1'b0, sum_low[n]} + {2'b0, sum_sample[n]};
            sum_total[n]  = {sum_high[n] + (BLOCK_SHIFT-1)'(sum_carry[n]), sum_low[n]};
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sum_enable <= 1'b0;
            sum_last   <= 1'b0;
            sum_clear  <= 1'b1;
            block_done <= 1'b0;
            sum_carry  <= '0;
            for (int n = 0; n < 8; n++) begin
                sublevel_q[n]       <= '0;
                sum_low[n]          <= '0;
                sum_high[n]         <= '0;
                sublevel_average[n] <= '0;
            end
        end else begin
            sum_enable <= loops_active;
            sum_last   <= loops_active && block_last;
            sum_clear  <= state == INIT || (state == TRACK && phase == QUANTILE);
            block_done <= 1'b0;
            for (int n = 0; n < 8; n++)
                sublevel_q[n] <= sublevel[n];

            // A cleared sum holds one zero sample, as the first block after a clear has one sample less.
            if (sum_clear) begin
                sum_carry <= '0;
                for (int n = 0; n < 8; n++) begin
                    sum_low[n]  <= 11'd512;
                    sum_high[n] <= '0;
                end
            end else if (sum_last) begin
                sum_carry <= '0;
                for (int n = 0; n < 8; n++) begin
                    sublevel_average[n] <= fine_t'((sum_total[n] + (BLOCK_SHIFT+10)'(BLOCK_CYCLES / 32))
                                                   >> (BLOCK_SHIFT - 4)) - 18'sd8192;
                    sum_low[n]          <= 11'(sum_sample[n]);
                    sum_high[n]         <= '0;
                end
                block_done <= 1'b1;
            end else if (sum_enable) begin
                for (int n = 0; n < 8; n++) begin
                    sum_low[n]   <= sum_next[n][10:0];
                    sum_carry[n] <= sum_next[n][11];
                    sum_high[n]  <= sum_high[n] + (BLOCK_SHIFT-1)'(sum_carry[n]);
                end
            end
        end

    // WINDOW CHECKS
    logic window_pass;
    always_comb begin
        window_pass = quota_good;
        for (int t = 0; t < 3; t++)
            if (spread[t] > fine_t'(FINE_BAND) || drift[t] > fine_t'(FINE_DRIFT))
                window_pass = 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            quota_good   <= 1'b0;
            window_good  <= 1'b0;
            block_good   <= 1'b0;
            worst_spread <= '0;
            worst_drift  <= '0;
            moved        <= '0;
            for (int k = 0; k < 4; k++)
                level_average[k] <= '0;
            for (int t = 0; t < 3; t++) begin
                window_mid[t]     <= '0;
                window_high[t]    <= '0;
                window_low[t]     <= '0;
                drift_step[t]     <= '0;
                spread_above[t]   <= '0;
                spread_below[t]   <= '0;
                drift[t]          <= '0;
                reference_step[t] <= '0;
                rebased_offset[t]   <= '0;
                rebased_offset[t+3] <= '0;
                spread[t]         <= '0;
                spread_q[t]       <= '0;
                drift_q[t]        <= '0;
            end
        end else begin
            for (int k = 0; k < 4; k++)
                level_average[k] <= sublevel_average[2*k] + sublevel_average[2*k+1];

            for (int t = 0; t < 3; t++) begin
                window_mid[t]     <= (block_mid[t] + previous_mid[t] + 18'sd1) >>> 1;
                window_high[t]    <= last_high[t] > previous_high[t] ? last_high[t] : previous_high[t];
                window_low[t]     <= last_low[t] < previous_low[t] ? last_low[t] : previous_low[t];
                drift_step[t]     <= block_mid[t] - previous_mid[t];

                spread_above[t]   <= (fine_t'(window_high[t]) <<< 2) - window_mid[t];
                spread_below[t]   <= window_mid[t] - (fine_t'(window_low[t]) <<< 2);
                drift[t]          <= magnitude(drift_step[t]);
                reference_step[t] <= window_mid[t] - reference[t];

                spread[t]         <= spread_above[t] > spread_below[t] ? spread_above[t] : spread_below[t];
                moved[t]          <= magnitude(reference_step[t]) > fine_t'(REWRITE_BAND);
                rebased_offset[t]   <= offset[t] - reference_step[t];
                rebased_offset[t+3] <= offset[t+3] - reference_step[t];

                spread_q[t]       <= quarter_lsb(spread[t]);
                drift_q[t]        <= quarter_lsb(drift[t]);
            end
            quota_good <= (blocks_seen == 2'd2) && !last_short && !previous_short && level_ok == 4'b1111;

            window_good  <= window_pass;
            block_good   <= !last_short && level_ok == 4'b1111;
            worst_spread <= larger_byte(spread_q[0], larger_byte(spread_q[1], spread_q[2]));
            worst_drift  <= larger_byte(drift_q[0], larger_byte(drift_q[1], drift_q[2]));
        end

    // QUANTILE LOOPS
    // Park p holds slicer p/4 on level t+1 (p%4 < 2) or t (p%4 >= 2) and takes only symbols whose
    // predecessor is k (even p) or 3-k (odd p), in both filter modes. The mean of the two results
    // cancels the first post-cursor, where the plain median of four ISI clusters would be ambiguous.
    logic [4:0]           park;
    logic [PARK_BITS-1:0] park_cycles;
    logic                 park_last, park_final;
    logic                 quantile_coarse;      // 1 LSB steps early in a park
    logic [9:0]           quantile_step, quantile_code_up, quantile_code_down;
    logic [2:0]           park_slicer;
    logic [1:0]           park_threshold, park_level, park_previous;
    logic                 park_phase;
    logic [9:0]           quantile_code;        // quarter LSB, absolute
    logic signed [7:0]    quantile_votes, quantile_sum_votes, quantile_limit, quantile_net;
    logic signed [7:0]    quantile_less_votes, quantile_more_votes;
    logic                 quantile_up, quantile_down;
    logic [2:0]           quantile_high, quantile_low;
    logic [2:0]           quantile_high_q, quantile_low_q;
    logic [3:0]           weight_up, weight_down;
    logic [AVERAGE_SHIFT+9:0] quantile_sum;
    logic                 park_averaging;
    fine_t                quantile_result [4], quantile_average;
    fine_t                quantile_upper_fine, quantile_lower_fine, quantile_mid, quantile_base;
    logic [7:0]           quantile_upper [6], quantile_lower [6];  // half LSB
    logic [3:0]           offset_stage;
    fine_t                offset_value;
    logic [2:0]           offset_slicer;
    logic                 result_pending;
    logic [1:0]           result_index;
    logic [6:0]           start_trip;
    logic signed [10:0]   start_sublevel;
    logic [1:0]           offset_threshold;

    assign quantile_limit = 8'(QUANTILE_VOTES);

    // The park decode is registered, so it is valid from the second cycle of a park.
    logic [2:0] next_slicer;
    logic [1:0] next_threshold, next_level;
    assign next_slicer    = 3'(park >> 2);
    assign next_threshold = 2'(next_slicer % 3);
    assign next_level     = park[1] ? next_threshold : next_threshold + 2'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            park_slicer    <= '0;
            park_threshold <= '0;
            park_phase     <= 1'b0;
            park_level     <= 2'd1;
            park_previous  <= 2'd1;
            park_final     <= 1'b0;
            weight_up      <= 4'd3;
            weight_down    <= 4'd1;
        end else begin
            park_slicer    <= next_slicer;
            park_threshold <= next_threshold;
            park_phase     <= (next_slicer >= 3'd3);
            park_level     <= next_level;
            park_previous  <= park[0] ? 2'd3 - next_level : next_level;
            park_final     <= (park == 5'(PARKS - 1));
            weight_up      <= park[1] ? 4'd1 : 4'd3;
            weight_down    <= park[1] ? 4'd3 : 4'd1;
        end

    // A parked slicer sits between the thresholds of its two neighbours, so the thermometer stays
    // valid and slicer t is high exactly when the decoded level is above t. Only symbols decoded t or
    // t+1 depend on it. The others are not counted, as they would add noise and nothing else.
    always_comb begin
        logic [1:0] previous;
        logic       take;
        quantile_high = '0;
        quantile_low  = '0;
        for (int j = 0; j < 4; j++) begin
            if (park_phase)
                previous = symbol[2*j];
            else
                previous = (j == 0) ? last_odd : symbol[2*j-1];
            take = (previous == park_previous);
            if (take && symbol[2*j + int'(park_phase)] == park_threshold + 2'd1) quantile_high++;
            if (take && symbol[2*j + int'(park_phase)] == park_threshold)        quantile_low++;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            quantile_high_q <= '0;
            quantile_low_q  <= '0;
            quantile_net    <= '0;
        end else begin
            quantile_high_q <= quantile_high;
            quantile_low_q  <= quantile_low;
            quantile_net    <= $signed({1'b0, quantile_high_q} * {4'b0, weight_up})
                             - $signed({1'b0, quantile_low_q} * {4'b0, weight_down});
        end

    assign quantile_sum_votes  = quantile_votes + quantile_net;
    assign quantile_step      = quantile_coarse ? 10'd4 : 10'd1;
    assign quantile_code_up   = quantile_code > 10'(CODE_MAX_Q) - quantile_step ? 10'(CODE_MAX_Q)
                                                                                 : quantile_code + quantile_step;
    assign quantile_code_down = quantile_code < quantile_step ? 10'd0 : quantile_code - quantile_step;

    // The DAC takes the quarter code rounded half up, so a code of c LSB covers quarter codes c - 1/2
    // to c + 1/4. The average is moved up by 1/8 LSB to read in DAC codes.
    assign quantile_average    = fine_t'((quantile_sum + (AVERAGE_SHIFT+10)'(QUANTILE_AVERAGE / 32)) >> (AVERAGE_SHIFT - 4))
                               + 18'sd8;
    assign quantile_less_votes = quantile_votes + quantile_net - quantile_limit;
    assign quantile_more_votes = quantile_votes + quantile_net + quantile_limit;

    // SEQUENCER AND LOOPS
    logic [16:0] track_cycles;
    logic        timeout_next;
    logic        start_seen;
    logic        dwell_done, done_short;
    logic [1:0]  done_level;
    wide_t       outer_retry, inner_retry, outer_level, inner_level;
    logic signed [10:0] outer_start, inner_start, outer_start_low, inner_start_low;
    logic [1:0]  init_count;

    // A retry starts wider than the registers ask, but never so wide that the upper threshold starts
    // above the level-3 samples of a slow, compressed lane, whatever the registers hold.
    assign outer_retry = code_value(outer_init) + wide_t'(attempts) * wide_t'(RETRY_OUTER);
    assign inner_retry = code_value(inner_init) + wide_t'(attempts) * wide_t'(RETRY_INNER);

    // The start levels take two register stages, so INIT lasts three cycles and its last load counts.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            outer_level     <= '0;
            inner_level     <= '0;
            outer_start     <= '0;
            inner_start     <= '0;
            outer_start_low <= '0;
            inner_start_low <= '0;
        end else begin
            outer_level <= ((attempts == 0 || outer_retry < wide_t'(RETRY_OUTER_MAX)) ? outer_retry
                                                                                      : wide_t'(RETRY_OUTER_MAX)) <<< 2;
            inner_level <= ((attempts == 0 || inner_retry < wide_t'(RETRY_INNER_MAX)) ? inner_retry
                                                                                      : wide_t'(RETRY_INNER_MAX)) <<< 2;
            outer_start     <= clamp_level( outer_level, level_floor, level_ceiling);
            inner_start     <= clamp_level( inner_level, level_floor, level_ceiling);
            outer_start_low <= clamp_level(-outer_level, level_floor, level_ceiling);
            inner_start_low <= clamp_level(-inner_level, level_floor, level_ceiling);
        end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state              <= IDLE;
            phase              <= LEVELS;
            attempts           <= '0;
            start_seen         <= 1'b0;
            init_count         <= '0;
            last_odd           <= '0;
            dwell_level        <= '0;
            half               <= 1'b0;
            half_cycles        <= '0;
            half_end           <= 1'b0;
            blank_count        <= '0;
            votes              <= '0;
            step_up            <= 1'b0;
            step_down          <= 1'b0;
            step_mask          <= '0;
            updates            <= '0;
            first_half_updates <= '0;
            first_half_short   <= 1'b0;
            dwell_done         <= 1'b0;
            done_short         <= 1'b0;
            done_level         <= '0;
            track_cycles       <= '0;
            timeout_next       <= 1'b0;
            level_ok           <= '0;
            starved            <= '0;
            track_timeout      <= 1'b0;
            block_count        <= '0;
            block_last         <= 1'b0;
            block_first        <= 1'b1;
            blocks_seen        <= '0;
            evaluate           <= '0;
            running_short      <= 1'b0;
            last_short         <= 1'b0;
            previous_short     <= 1'b0;
            reference_follows  <= 1'b1;
            park               <= '0;
            park_cycles        <= '0;
            park_last          <= 1'b0;
            park_averaging     <= 1'b0;
            quantile_code      <= '0;
            quantile_votes     <= '0;
            quantile_coarse    <= 1'b0;
            quantile_up        <= 1'b0;
            quantile_down      <= 1'b0;
            quantile_sum       <= '0;
            quantile_done      <= 1'b0;
            quantile_upper_fine <= '0;
            quantile_lower_fine <= '0;
            quantile_mid       <= '0;
            quantile_base      <= '0;
            offset_stage       <= '0;
            offset_value       <= '0;
            offset_slicer      <= '0;
            result_pending     <= 1'b0;
            result_index       <= '0;
            start_trip         <= 7'd64;
            start_sublevel     <= '0;
            offset_threshold   <= '0;
            rewrites           <= '0;
            restores           <= '0;
            for (int n = 0; n < 8; n++) begin
                good_sublevel[n]    <= '0;
                sublevel[n]         <= '0;
            end
            for (int k = 0; k < 4; k++) begin
                update_count[k]    <= '0;
                quantile_result[k] <= '0;
            end
            for (int t = 0; t < 3; t++) begin
                running_low[t]    <= '0;
                running_high[t]   <= '0;
                last_low[t]       <= '0;
                last_high[t]      <= '0;
                previous_low[t]   <= '0;
                previous_high[t]  <= '0;
                block_mid[t]      <= '0;
                previous_mid[t]   <= '0;
                reference[t]      <= '0;
            end
            for (int s = 0; s < 6; s++) begin
                offset[s]         <= '0;
                quantile_upper[s] <= '0;
                quantile_lower[s] <= '0;
            end
            dac_code <= {7{7'd64}};
        end else begin
            start_seen <= start;
            last_odd   <= symbol[7];
            evaluate     <= {evaluate[5:0], block_done};
            offset_stage <= {offset_stage[2:0], 1'b0};
            dwell_done   <= 1'b0;

            if (state == INIT) begin
                for (int h = 0; h < 2; h++) begin
                    sublevel[6+h] <= outer_start;
                    sublevel[4+h] <= inner_start;
                    sublevel[2+h] <= inner_start_low;
                    sublevel[h]   <= outer_start_low;
                end
                for (int s = 0; s < 6; s++)
                    offset[s] <= (fine_t'(trip[s]) - fine_t'(trip[6])) <<< 6;
                phase              <= LEVELS;
                dwell_level        <= '0;
                half               <= 1'b0;
                half_cycles        <= '0;
                half_end           <= 1'b0;
                blank_count        <= 8'(BLANK_CYCLES);
                votes              <= '0;
                step_up            <= 1'b0;
                step_down          <= 1'b0;
                updates            <= '0;
                first_half_updates <= '0;
                first_half_short   <= 1'b0;
                track_cycles       <= '0;
                timeout_next       <= 1'b0;
                level_ok           <= '0;
                starved            <= '0;
                block_count        <= '0;
                block_last         <= 1'b0;
                block_first        <= 1'b1;
                blocks_seen        <= '0;
                evaluate           <= '0;
                running_short      <= 1'b0;
                reference_follows  <= 1'b1;
                quantile_done      <= 1'b0;
                offset_stage       <= '0;
                for (int k = 0; k < 4; k++)
                    update_count[k] <= '0;
                init_count <= init_count + 1'b1;
                if (init_count == 2'd2) begin
                    init_count <= '0;
                    state      <= TRACK;
                end
            end

            if (loops_active) begin
                // level update
                // Decisions made while the error DAC settles after a move, or still in the pipeline
                // at the end of a half dwell, are not counted.
                step_up   <= 1'b0;
                step_down <= 1'b0;
                if (blank_count != 0) begin
                    blank_count <= blank_count - 1'b1;
                end else if (!half_end) begin
                    updates <= updates + 16'(count_up_q) + 16'(count_down_q);
                    if (!suspended && (vote_sum >= vote_limit || vote_sum <= -vote_limit)) begin
                        step_up   <= (vote_sum > 0);
                        step_down <= (vote_sum < 0);
                        step_mask <= dwell_mask;
                        votes     <= '0;
                    end else if (!suspended) begin
                        votes <= vote_sum;
                    end
                end

                for (int n = 0; n < 8; n++) begin
                    if (step_mask[n] && step_up && wide_t'(sublevel[n]) < level_ceiling)
                        sublevel[n] <= sublevel[n] + 1'b1;
                    if (step_mask[n] && step_down && wide_t'(sublevel[n]) > level_floor)
                        sublevel[n] <= sublevel[n] - 1'b1;
                end

                // dwell rotation
                // half_end is half_cycles >= last_cycle, registered a cycle ahead. The comparison is >= so
                // that a shorter DWELL written in the middle of a dwell ends it at once instead of never.
                half_end <= !half_end && (half_cycles + 1'b1 >= last_cycle);
                if (!half_end) begin
                    half_cycles <= half_cycles + 1'b1;
                end else if (!half) begin
                    half               <= 1'b1;
                    half_cycles        <= '0;
                    blank_count        <= 8'(BLANK_CYCLES);
                    votes              <= '0;
                    updates            <= '0;
                    first_half_updates <= updates;
                    first_half_short   <= (updates < required);
                end else begin
                    update_count[dwell_level] <= first_half_updates + updates;
                    level_ok[dwell_level]     <= !short;
                    dwell_done       <= 1'b1;
                    done_level       <= dwell_level;
                    done_short       <= short;
                    dwell_level      <= dwell_level + 1'b1;
                    half             <= 1'b0;
                    half_cycles      <= '0;
                    blank_count      <= 8'(BLANK_CYCLES);
                    votes            <= '0;
                    updates          <= '0;
                    first_half_short <= 1'b0;
                    if (short)
                        running_short <= 1'b1;
                    if (phase == LEVELS && state == TRACK) begin
                        if (dwell_level == 2'd1) starved[1] <= short;
                        if (dwell_level == 2'd2) starved[2] <= short;
                    end
                end

                // An inner level that gets too few symbols has its outer threshold beyond it, so
                // the outer level is held and stepped outward once a rotation until the inner loop is fed.
                // Once the quantile loops have run, a short dwell (an idle line, for one) puts every
                // sublevel back to the last good block average instead of letting it wander.
                if (dwell_done && done_short) begin
                    if (phase == LEVELS && state == TRACK) begin
                        if (done_level == 2'd1)
                            for (int h = 0; h < 2; h++)
                                sublevel[h] <= clamp_level(wide_t'(sublevel[h]) - wide_t'(STEP_Q),
                                                           level_floor, level_ceiling);
                        if (done_level == 2'd2)
                            for (int h = 0; h < 2; h++)
                                sublevel[6+h] <= clamp_level(wide_t'(sublevel[6+h]) + wide_t'(STEP_Q),
                                                             level_floor, level_ceiling);
                    end else begin
                        for (int n = 0; n < 8; n++)
                            sublevel[n] <= good_sublevel[n];
                        if (restores != '1)
                            restores <= restores + 1'b1;
                    end
                end

                // block extremes
                for (int t = 0; t < 3; t++) begin
                    if (block_first || midpoint_q[t] < running_low[t])
                        running_low[t] <= midpoint_q[t];
                    if (block_first || midpoint_q[t] > running_high[t])
                        running_high[t] <= midpoint_q[t];
                end
                block_count <= block_count + 1'b1;
                block_last  <= (block_count == BLOCK_SHIFT'(BLOCK_CYCLES - 2));
                block_first <= block_last;
                if (block_last) begin
                    for (int t = 0; t < 3; t++) begin
                        last_low[t]      <= running_low[t];
                        last_high[t]     <= running_high[t];
                        previous_low[t]  <= last_low[t];
                        previous_high[t] <= last_high[t];
                    end
                    last_short     <= running_short || (half_end && half && short);
                    previous_short <= last_short;
                    running_short  <= 1'b0;
                end
            end

            // BLOCK EVALUATION
            // Only the block shift is enabled. The stages after it are recomputed every cycle from
            // registers that change only at a block end, so each is valid a fixed number of cycles later.
            if (evaluate[1]) begin
                for (int t = 0; t < 3; t++) begin
                    previous_mid[t] <= block_mid[t];
                    block_mid[t]    <= (level_average[t] + level_average[t+1] + 18'sd2) >>> 2;
                end
                if (blocks_seen != 2'd2)
                    blocks_seen <= blocks_seen + 1'b1;
            end

            // the midpoints follow the loops until the levels first settle
            if (reference_follows)
                for (int t = 0; t < 3; t++)
                    reference[t] <= fine_t'(midpoint_now[t]) <<< 2;

            // hysteretic rewrite
            // A code follows the window average of its midpoint, and only from windows in which every
            // dwell met its quota.
            if (evaluate[6] && block_good)
                for (int n = 0; n < 8; n++)
                    good_sublevel[n] <= 11'((sublevel_average[n] + 18'sd8) >>> 4);
            if (evaluate[6] && quota_good && state == RUN) begin
                for (int t = 0; t < 3; t++)
                    if (moved[t])
                        reference[t] <= window_mid[t];
                if (moved != 0 && rewrites != '1)
                    rewrites <= rewrites + 1'b1;
            end

            // phase changes
            if (state == TRACK) begin
                track_cycles <= track_cycles + 1'b1;

                if (phase == LEVELS && evaluate[6] && window_good && blocks_seen == 2'd2) begin
                    phase             <= QUANTILE;
                    reference_follows <= 1'b0;
                    starved           <= '0;
                    park              <= '0;
                    park_cycles       <= '0;
                    park_last         <= 1'b0;
                    park_averaging    <= 1'b0;
                    for (int t = 0; t < 3; t++)
                        reference[t] <= window_mid[t];
                end

                // The references move to the confirm window and the offsets take the difference, so the
                // codes stay at the quantile midpoints. Measuring the offsets against the window before
                // the parks instead would keep whatever the level loops still had to settle then.
                if (phase == CONFIRM && window_good && blocks_seen == 2'd2 && evaluate == '0 && checker_ok) begin
                    state <= RUN;
                    for (int t = 0; t < 3; t++)
                        reference[t] <= window_mid[t];
                    for (int s = 0; s < 6; s++)
                        offset[s] <= rebased_offset[s];
                end

                timeout_next <= (track_cycles >= 17'(TIMEOUT_CYCLES - 2));
                if (timeout_next) begin
                    if (attempts == 2'(RETRIES)) begin
                        state             <= FAIL;
                        track_timeout     <= 1'b1;
                        reference_follows <= 1'b0;
                        for (int t = 0; t < 3; t++)
                            reference[t] <= block_mid[t];
                    end else begin
                        attempts <= attempts + 1'b1;
                        state    <= INIT;
                    end
                end
            end

            // QUANTILE PARKS
            // The step is taken a cycle after the vote, to keep the vote compare and the code increment
            // in separate cycles.
            if (state == TRACK && phase == QUANTILE) begin
                quantile_up   <= 1'b0;
                quantile_down <= 1'b0;
                if (quantile_up)
                    quantile_code <= quantile_code_up;
                if (quantile_down)
                    quantile_code <= quantile_code_down;

                if (park_cycles == 0) begin
                    quantile_votes <= '0;
                end else if (park_cycles == 1) begin
                    start_trip     <= trip[park_slicer];
                    start_sublevel <= sublevel[{park_level, park[0]}];
                    quantile_votes <= '0;
                end else if (park_cycles == 2) begin
                    quantile_code  <= 10'(clamp_level((code_value(start_trip) <<< 2) + wide_t'(start_sublevel),
                                                      13'sd0, 13'(CODE_MAX_Q)));
                    quantile_votes <= '0;
                    quantile_up    <= 1'b0;
                    quantile_down  <= 1'b0;
                    quantile_sum   <= '0;
                end else if (park_cycles >= PARK_BITS'(BLANK_CYCLES)) begin
                    // Every vote is kept, including the remainder after a step and the votes still in
                    // flight from the previous code. Dropping any of them biases the average, because
                    // the replayed pattern lines the dropped votes up with the steps.
                    if (quantile_sum_votes >= quantile_limit) begin
                        quantile_up    <= 1'b1;
                        quantile_votes <= quantile_less_votes;
                    end else if (quantile_sum_votes <= -quantile_limit) begin
                        quantile_down  <= 1'b1;
                        quantile_votes <= quantile_more_votes;
                    end else begin
                        quantile_votes <= quantile_sum_votes;
                    end
                    if (park_averaging)
                        quantile_sum <= quantile_sum + (AVERAGE_SHIFT+10)'(quantile_code);
                end

                park_cycles     <= park_cycles + 1'b1;
                park_last       <= (park_cycles == PARK_BITS'(PARK_CYCLES - 2));
                quantile_coarse <= park_cycles < PARK_BITS'(QUANTILE_COARSE - 1) || park_last;
                park_averaging <= park_averaging || park_cycles == PARK_BITS'(QUANTILE_SETTLE - 1);
                if (park_last) begin
                    park_cycles      <= '0;
                    park_averaging   <= 1'b0;
                    result_pending   <= 1'b1;
                    result_index     <= park[1:0];
                    offset_slicer    <= park_slicer;
                    offset_threshold <= park_threshold;
                    park             <= park + 1'b1;
                    if (park_final) begin
                        phase         <= CONFIRM;
                        quantile_done <= 1'b1;
                        blank_count   <= 8'(BLANK_CYCLES);
                        votes         <= '0;
                        block_count   <= '0;
                        block_last    <= 1'b0;
                        block_first   <= 1'b1;
                        blocks_seen   <= '0;
                        running_short <= 1'b0;
                    end
                end
            end

            // SLICER OFFSETS
            // Taken in four steps after a slicer's last park, when all four results are in.
            if (result_pending) begin
                result_pending <= 1'b0;
                quantile_result[result_index] <= quantile_average;
                offset_stage[0] <= (result_index == 2'd3);
            end
            if (offset_stage[0]) begin
                quantile_upper_fine <= (quantile_result[0] + quantile_result[1] + 18'sd1) >>> 1;
                quantile_lower_fine <= (quantile_result[2] + quantile_result[3] + 18'sd1) >>> 1;
                quantile_base       <= reference[offset_threshold];
            end
            if (offset_stage[1]) begin
                quantile_base                 <= (fine_t'(trip[6]) <<< 6) + quantile_base;
                quantile_mid                  <= (quantile_upper_fine + quantile_lower_fine + 18'sd1) >>> 1;
                quantile_upper[offset_slicer] <= 8'((quantile_upper_fine + 18'sd16) >>> 5);
                quantile_lower[offset_slicer] <= 8'((quantile_lower_fine + 18'sd16) >>> 5);
            end
            if (offset_stage[2])
                offset_value <= quantile_mid - quantile_base;
            if (offset_stage[3])
                offset[offset_slicer] <= offset_value;

            if (start && !start_seen) begin
                attempts      <= '0;
                track_timeout <= 1'b0;
                init_count    <= '0;
                state         <= INIT;
            end

            // DAC CODES
            if (state == TRACK || state == RUN || state == FAIL)
                for (int s = 0; s < 6; s++)
                    dac_code[7*s +: 7] <= data_code[s];
            if (state == TRACK && phase == QUANTILE)
                dac_code[7*int'(park_slicer) +: 7] <= clamp_code(wide_t'({3'b0, quantile_code} + 13'd2) >>> 2);
            if (loops_active)
                dac_code[48:42] <= error_code;
        end
    end

    // SETTLE COUNT
    logic [16:0] settle_cycles;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            settle_cycles <= '0;
        else if (start && !start_seen)
            settle_cycles <= '0;
        else if ((state == INIT || state == TRACK) && settle_cycles != '1)
            settle_cycles <= settle_cycles + 1'b1;

    assign settle_words = settle_cycles[16:1];

    // STATUS
    always_comb begin
        status = '0;
        for (int k = 0; k < 4; k++) begin
            levels[9*k +: 9]   = 9'((code_value(trip[6]) <<< 2) + (wide_t'(level_pair[k]) >>> 1));
            status[16*k +: 16] = update_count[k];
        end
        status[64 +: 16] = {quantile_done, window_good, phase, 1'b0, half, dwell_level, starved, level_ok};
        for (int s = 0; s < 6; s++)
            status[80 + 16*s +: 16] = {quantile_upper[s], quantile_lower[s]};
        for (int t = 0; t < 3; t++)
            status[176 + 16*t +: 16] = {saturate_byte(offset[t+3] >>> 4), saturate_byte(offset[t] >>> 4)};
        status[224 +: 16] = {restores, rewrites};
        status[240 +: 16] = {worst_drift, worst_spread};
    end

endmodule
