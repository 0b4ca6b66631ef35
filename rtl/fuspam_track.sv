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
    parameter int REWRITE_BAND          = 24      // 1/32 LSB
) (
    input  logic         clk,
    input  logic         rst_n,

    input  logic [15:0]  word,          // captured by the top
    input  logic [3:0]   err,

    input  logic         start,
    input  logic         stop,          // back to IDLE, attempts, time-out and settle count cleared
    input  logic         mirror_mode,
    input  logic [11:0]  dwell_words,
    input  logic [48:0]  trip_code,
    input  logic [6:0]   outer_init,    // LSB from the error slicer's trip code
    input  logic [6:0]   inner_init,
    input  logic         checker_ok,

    output logic         loop_write,    // error code, or the parked slicer's code in the quantile loops
    output logic [2:0]   loop_slicer,
    output logic [6:0]   loop_code,
    output logic         data_write,    // data codes, one slicer a cycle
    output logic [2:0]   data_slicer,
    output logic [6:0]   data_code,

    output logic [35:0]  levels,        // L3..L0, codes with two fractional bits
    output logic [2:0]   state,
    output logic [1:0]   attempts,
    output logic         track_timeout,
    output logic [15:0]  settle_words,
    output logic [255:0] status
);

    localparam int CODE_MAX_Q     = 127 * 4;
    localparam int TIMEOUT_CYCLES = 2 * TIMEOUT_WORDS;
    localparam int STEP_Q         = 4 * STARVE_STEP;
    localparam int BLOCK_CYCLES   = SETTLE_WORDS;            // half of the window
    localparam int BLOCK_SHIFT    = $clog2(BLOCK_CYCLES);
    localparam int EVAL_CYCLES    = 17;
    localparam int BLOCK_BITS     = BLOCK_SHIFT + 1;
    localparam int SUM_BITS       = BLOCK_SHIFT + 8;         // a level every fourth cycle
    localparam int PARK_CYCLES    = QUANTILE_SETTLE + QUANTILE_AVERAGE;
    localparam int PARK_BITS      = $clog2(PARK_CYCLES);
    localparam int PARKS          = 24;
    localparam int AVERAGE_SHIFT  = $clog2(QUANTILE_AVERAGE);
    localparam int TOTAL_BITS     = AVERAGE_SHIFT + 12;      // four parks of 10-bit codes
    localparam int SAMPLE_MISS    = 4;                       // 1/32 LSB, see the extremes ring
    localparam int FINE_BAND      = 32 * SETTLE_BAND - SAMPLE_MISS;
    localparam int FINE_DRIFT     = 32 * DRIFT_BAND;
    localparam int BLANK_BITS     = $clog2(BLANK_CYCLES + 1);
    localparam int SUM_START      = 2 ** (BLOCK_SHIFT - 5);  // half the rounding of a block midpoint

    // Sublevels, levels and parked codes are absolute DAC codes in quarter LSB. Midpoints, references
    // and offsets are in 1/32 LSB ("fine"), the instantaneous midpoints in 1/16 LSB and their extremes
    // in quarter LSB.
    typedef logic        [11:0] fine_t;       // 0 to 127 codes
    typedef logic signed [12:0] offset_t;     // a slicer's code less its threshold's reference, plus 1/2 LSB
    typedef logic signed [15:0] sum_t;

    function automatic logic [6:0] fine_code(input sum_t value);   // value already holds the half LSB
        sum_t code;
        code = value >>> 5;
        if (code < 0)   return 7'd0;
        if (code > 127) return 7'd127;
        return 7'(code);
    endfunction

    function automatic logic [8:0] clamp_quarter(input logic signed [11:0] value);
        if (value < 0)                      return 9'd0;
        if (value > 12'sd508)               return 9'(CODE_MAX_Q);
        return 9'(value);
    endfunction

    function automatic logic [7:0] quarter_lsb(input logic [12:0] value);
        if (value > 13'd2047) return 8'd255;
        return 8'(value >> 3);
    endfunction

    function automatic logic [1:0] gray_level(input logic [1:0] gray);
        case (gray)
            2'b00:   return 2'd0;
            2'b01:   return 2'd1;
            2'b11:   return 2'd2;
            default: return 2'd3;
        endcase
    endfunction

    // TRIP CODES
    logic [6:0] trip [7];
    always_comb
        for (int s = 0; s < 7; s++)
            trip[s] = trip_code[7*s +: 7];

    // STATE
    // The state and the phase are one-hot registers, and the enables derived from them are registered
    // from the next state, so no decode of the state drives the wide datapaths.
    logic in_idle, in_init, in_track, in_run, in_fail;
    logic levels_phase, quantile_phase, confirm_phase;
    logic loops_active, codes_active, parking;

    assign state = in_init  ? 3'd1 :
                   in_track ? 3'd2 :
                   in_run   ? 3'd3 :
                   in_fail  ? 3'd4 : 3'd0;

    // SYMBOL DECODE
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
    logic [1:0] dwell_level;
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
            last_odd     <= '0;
        end else begin
            split        <= mirror_mode || quantile_done;
            count_up_q   <= count_up;
            count_down_q <= count_down;
            last_odd     <= symbol[7];
        end

    // LEVELS
    // Each level is the mean of two sublevels (index 2k + half), which move together in normal mode
    // and apart in mirror mode.
    logic [8:0]  sublevel [8];
    logic [9:0]  level_pair [4];        // twice the level
    logic [10:0] head_midpoint;         // 1/16 LSB, threshold extreme_threshold

    always_comb begin
        for (int k = 0; k < 4; k++) begin
            level_pair[k]    = {1'b0, sublevel[2*k]} + {1'b0, sublevel[2*k+1]};
            levels[9*k +: 9] = level_pair[k][9:1];
        end
    end

    // ERROR SLICER CODE
    // The sublevel in use comes from the level datapath's input, which holds it except in the blanked
    // cycles after a dwell end, when that datapath serves another level.
    logic [8:0] dwell_sublevel;
    logic [8:0] lane_from;
    logic [6:0] error_code;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dwell_sublevel <= 9'd256;
            error_code     <= 7'd64;
        end else begin
            dwell_sublevel <= lane_from;
            error_code     <= 7'((10'(dwell_sublevel) + 10'd2) >> 2);
        end

    // DWELL TIMING
    logic [11:0] half_cycles, half_length, required;
    logic [BLANK_BITS-1:0] blank_count;
    logic        half_end;

    assign half_length = (dwell_words > 12'(BLANK_CYCLES + 4)) ? dwell_words : 12'(BLANK_CYCLES + 4);

    // The quota never drops to zero, so a short DWELL still needs updates on every level.
    always_comb begin
        required = split ? (half_length - 12'(BLANK_CYCLES)) >> 4 : (half_length - 12'(BLANK_CYCLES)) >> 2;
        if (required == 0)
            required = 12'd1;
    end

    // UPDATE COUNTS
    logic [13:0] updates;
    logic [11:0] update_count;          // fours, second half of the last dwell
    logic [1:0]  update_level;
    logic        first_half_short, short;
    logic [3:0]  level_ok;
    logic [1:0]  starved;               // L1, L2 starved in their last dwell

    assign short         = (updates < 14'(required)) || first_half_short;

    // LOOP STEP
    logic signed [4:0] votes, vote_sum, vote_limit;
    logic        suspended, step_up, step_down;
    logic [1:0]  step_mask;             // sublevel 2k, 2k+1 of the level in dwell

    assign vote_limit = split ? 5'(MIRROR_VOTES) : 5'(VOTES);
    assign vote_sum   = votes + $signed({2'b0, count_up_q}) - $signed({2'b0, count_down_q});
    assign suspended  = (dwell_level == 2'd0 && starved[0]) || (dwell_level == 2'd3 && starved[1]);

    // BLOCKS
    // The exit window is two blocks. Each block sums every level over BLOCK_CYCLES cycles and keeps the
    // extremes of each midpoint. The four sums rotate through one adder, so each takes its level every
    // fourth cycle, and level_sum[0] always holds level ring_level. The sums then hold while one
    // datapath evaluates the three thresholds in turn, and the extremes run on through that gap into
    // the block they end.
    logic [BLOCK_BITS-1:0] block_count;
    logic                  summing, waiting;
    logic [SUM_BITS-1:0]   level_sum [4];
    logic [1:0]            ring_level;
    logic [9:0]            ring_pair;
    logic [SUM_BITS:0]     ring_total;      // a level's sum and its pair, or two sums in the evaluation
    logic [8:0]            running_low [3], running_high [3], last_low [3], last_high [3];  // quarter LSB
    logic [1:0]            extremes_restart;    // heads of the ring still to restart
    logic [1:0]            extreme_threshold;   // threshold at the head of the extremes ring
    logic [8:0]            extreme_low, extreme_high;
    logic [8:0]            window_last_high, window_last_low, window_running_high, window_running_low;
    logic [EVAL_CYCLES-1:0] evaluate;
    logic                  evaluating;
    logic [1:0]            blocks_seen;
    logic                  running_short, last_short, previous_short;
    logic                  block_good, quota_good, window_good, window_pass;
    logic [8:0]            good_level [4];
    logic [2:0]            moved;
    logic [7:0]            rewrites, restores;
    logic [7:0]            worst_spread, worst_drift;  // quarter LSB

    logic                  block_end;

    assign evaluating = evaluate != '0 || waiting;
    assign block_end  = loops_active && block_count == BLOCK_BITS'(BLOCK_CYCLES - 1);

    // THRESHOLD EVALUATION
    // Five cycles a threshold on one subtractor: the block midpoint and the window extremes, then the
    // window average and the drift, the spread above and below, and the move against the reference.
    fine_t       block_mid, window_mid [3], previous_mid [3], reference [3];
    logic [8:0]  window_high, window_low;
    logic [1:0]  evaluate_threshold, check_threshold;
    logic        evaluate_first, evaluate_drift, evaluate_above, evaluate_below, evaluate_move;
    logic        check_drift, check_spread, check_move;
    logic [EVAL_CYCLES-1:0] evaluate_next;
    logic [11:0] distance_q, distance_checked;
    logic        negative_q;
    fine_t       window_now;
    fine_t       difference_plus, difference_minus;
    logic signed [12:0] difference;
    logic [11:0] distance;
    fine_t       distance_limit;
    logic [SUM_BITS-1:0] good_sum;
    logic [7:0]  distance_quarter;
    logic        worse;

    // one comparator serves both worst figures, as a drift and a spread are never checked together
    // A negative difference is inverted in the subtractor's cycle and its one added in the compare's.
    assign distance_checked = distance_q + 12'(negative_q);
    assign distance_quarter = quarter_lsb({1'b0, distance_checked});
    assign worse            = distance_quarter > (check_drift ? worst_drift : worst_spread);

    // The stage enables are registered from the next evaluation step, and every result is compared in
    // the cycle after its subtraction.
    always_comb begin
        evaluate_next = {evaluate[EVAL_CYCLES-2:0], waiting && ring_level == 2'd3};
        if (in_init || parking)
            evaluate_next = '0;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            evaluate_threshold <= '0;
            evaluate_first     <= 1'b0;
            evaluate_drift     <= 1'b0;
            evaluate_above     <= 1'b0;
            evaluate_below     <= 1'b0;
            evaluate_move      <= 1'b0;
            check_threshold    <= '0;
            check_drift        <= 1'b0;
            check_spread       <= 1'b0;
            check_move         <= 1'b0;
            distance_q         <= '0;
            negative_q         <= 1'b0;
        end else begin
            evaluate_threshold <= |evaluate_next[9:5] ? 2'd1 : |evaluate_next[14:10] ? 2'd2 : 2'd0;
            evaluate_first     <= evaluate_next[0] || evaluate_next[5] || evaluate_next[10];
            evaluate_drift     <= evaluate_next[1] || evaluate_next[6] || evaluate_next[11];
            evaluate_above     <= evaluate_next[2] || evaluate_next[7] || evaluate_next[12];
            evaluate_below     <= evaluate_next[3] || evaluate_next[8] || evaluate_next[13];
            evaluate_move      <= evaluate_next[4] || evaluate_next[9] || evaluate_next[14];
            check_threshold    <= evaluate_threshold;
            check_drift        <= evaluate_drift;
            check_spread       <= evaluate_above || evaluate_below;
            check_move         <= evaluate_move;
            distance_q         <= distance;
            negative_q         <= difference[12] && (evaluate_drift || evaluate_move);
        end

    always_comb begin

        // The evaluation starts with level 0 at the head of the ring, so threshold t finds its two levels
        // at the head five cycles a threshold later.
        ring_total = {1'b0, level_sum[0]} + (evaluate_first ? {1'b0, level_sum[1]} : (SUM_BITS+1)'(ring_pair));
        window_now = fine_t'(({1'b0, block_mid} + {1'b0, previous_mid[evaluate_threshold]} + 13'd1) >> 1);

        // The spreads count only above or below the average, the drift and the move either way.
        difference_plus  = evaluate_drift ? block_mid : evaluate_above ? {window_high, 3'b0}
                                                                       : window_mid[evaluate_threshold];
        difference_minus = evaluate_drift ? previous_mid[evaluate_threshold] :
                           evaluate_below ? {window_low, 3'b0} :
                           evaluate_move  ? reference[evaluate_threshold] : window_mid[evaluate_threshold];
        difference       = $signed({1'b0, difference_plus}) - $signed({1'b0, difference_minus});
        if (!difference[12])
            distance = difference[11:0];
        else if (evaluate_drift || evaluate_move)
            distance = ~difference[11:0];
        else
            distance = '0;
        distance_limit = check_drift ? fine_t'(FINE_DRIFT) : check_move ? fine_t'(REWRITE_BAND) : fine_t'(FINE_BAND);
        good_sum   = level_sum[0] + SUM_BITS'(BLOCK_CYCLES / 4 - SUM_START);
    end

    // threshold t sits (t - head) mod 3 places down the extremes ring
    always_comb begin
        logic [1:0] place;
        place = evaluate_threshold >= extreme_threshold ? evaluate_threshold - extreme_threshold
                                                        : evaluate_threshold + 2'd3 - extreme_threshold;
        window_last_high    = last_high[place];
        window_last_low     = last_low[place];
        window_running_high = running_high[place];
        window_running_low  = running_low[place];
    end

    // CODE REFERENCES
    // A data code is its threshold's reference plus the slicer's own offset, rounded once. Every offset
    // holds the half LSB of that rounding.
    offset_t     offset [6];
    logic        reference_follows;

    // QUANTILE LOOPS
    // Park p holds slicer p/4 on level t+1 (p%4 < 2) or t (p%4 >= 2) and takes only symbols whose
    // predecessor is k (even p) or 3-k (odd p), in both filter modes. The mean of the four results
    // cancels the first post-cursor, where the plain median of four ISI clusters would be ambiguous.
    logic [4:0]           park;
    logic [PARK_BITS-1:0] park_cycles;
    logic                 park_last, park_final;
    logic                 quantile_coarse;      // 1 LSB steps early in a park
    logic [9:0]           quantile_step, quantile_code_next;
    logic [2:0]           park_slicer;
    logic [1:0]           park_threshold, park_level, park_previous;
    logic                 park_phase, park_upper;
    logic [9:0]           quantile_code;        // quarter LSB, absolute
    logic signed [7:0]    quantile_votes, quantile_sum_votes;
    logic signed [5:0]    quantile_net;
    logic                 quantile_up, quantile_down;
    logic [2:0]           quantile_high, quantile_low;
    logic [2:0]           quantile_high_q, quantile_low_q;
    logic [TOTAL_BITS-1:0] quantile_total;
    logic                 park_averaging;
    logic                 result_pending, offset_pending;
    logic [2:0]           offset_slicer;
    logic [TOTAL_BITS-8:0] quantile_average;

    // The DAC takes the quarter code rounded half up, so a code of c LSB covers quarter codes c - 1/2
    // to c + 1/4. The mean of the four parks is read 1/8 LSB higher to be in DAC codes. The total starts
    // at that 1/8 LSB, the rounding of the mean and the offsets' half LSB, so it needs no adder.
    assign quantile_average = (TOTAL_BITS-7)'(quantile_total >> 7);

    // The park decode is registered, so it is valid from the second cycle of a park.
    logic [2:0] next_slicer;
    logic [1:0] next_threshold, next_level;
    assign next_slicer    = 3'(park >> 2);
    assign next_threshold = next_slicer >= 3'd3 ? 2'(next_slicer - 3'd3) : next_slicer[1:0];
    assign next_level     = park[1] ? next_threshold : next_threshold + 2'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            park_slicer    <= '0;
            park_threshold <= '0;
            park_phase     <= 1'b0;
            park_level     <= 2'd1;
            park_previous  <= 2'd1;
            park_final     <= 1'b0;
            park_upper     <= 1'b1;
        end else begin
            park_slicer    <= next_slicer;
            park_threshold <= next_threshold;
            park_phase     <= (next_slicer >= 3'd3);
            park_level     <= next_level;
            park_previous  <= park[0] ? 2'd3 - next_level : next_level;
            park_final     <= (park == 5'(PARKS - 1));
            park_upper     <= !park[1];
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

    // A high decision weighs 3 on the upper level and 1 on the lower one, a low decision the reverse.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            quantile_high_q <= '0;
            quantile_low_q  <= '0;
            quantile_net    <= '0;
        end else begin
            quantile_high_q <= quantile_high;
            quantile_low_q  <= quantile_low;
            quantile_net    <= park_upper ? $signed({3'b0, quantile_high_q} + {2'b0, quantile_high_q, 1'b0})
                                            - $signed({3'b0, quantile_low_q})
                                          : $signed({3'b0, quantile_high_q})
                                            - $signed({3'b0, quantile_low_q} + {2'b0, quantile_low_q, 1'b0});
        end

    assign quantile_sum_votes = quantile_votes + 8'(quantile_net);
    assign quantile_step      = quantile_coarse ? 10'd4 : 10'd1;
    assign quantile_code_next = 10'(clamp_quarter($signed({2'b0, quantile_code}) + (quantile_up ? $signed({2'b0, quantile_step})
                                                                                              : -$signed({2'b0, quantile_step}))));

    // SEQUENCER
    logic [15:0] track_cycles;
    logic        timeout_next;
    logic        start_seen, start_edge;
    logic        dwell_done, done_short;
    logic [1:0]  done_level;
    logic [2:0]  init_count;
    logic [5:0]  rebase;
    logic        rebase_done;
    logic        leave_levels, leave_confirm, leave_quantile;
    logic        next_idle, next_init, next_track, next_run, next_fail;
    logic        next_levels, next_quantile, next_confirm;

    assign start_edge     = start && !start_seen;
    assign leave_levels   = in_track && levels_phase && evaluate[EVAL_CYCLES-1] && window_good && blocks_seen == 2'd2;
    assign leave_quantile = quantile_phase && park_last && park_final;
    assign leave_confirm  = in_track && confirm_phase && window_good && blocks_seen == 2'd2 && !evaluating && checker_ok
                            && rebase == '0 && block_count < BLOCK_BITS'(BLOCK_CYCLES - 8);

    always_comb begin
        {next_idle, next_init, next_track, next_run, next_fail} = {in_idle, in_init, in_track, in_run, in_fail};
        {next_levels, next_quantile, next_confirm} = {levels_phase, quantile_phase, confirm_phase};
        if (start_edge) begin
            {next_idle, next_init, next_track, next_run, next_fail} = 5'b01000;
            {next_levels, next_quantile, next_confirm} = 3'b100;
        end else if (stop) begin
            {next_idle, next_init, next_track, next_run, next_fail} = 5'b10000;
        end else if (in_init) begin
            {next_levels, next_quantile, next_confirm} = 3'b100;
            if (init_count == 3'd5)
                {next_init, next_track} = 2'b01;
        end else if (in_track) begin
            if (timeout_next) begin
                if (attempts == 2'(RETRIES))
                    {next_track, next_fail} = 2'b01;
                else
                    {next_track, next_init} = 2'b01;
            end else if (leave_levels) begin
                {next_levels, next_quantile} = 2'b01;
            end else if (leave_quantile) begin
                {next_quantile, next_confirm} = 2'b01;
            end else if (leave_confirm) begin
                {next_track, next_run} = 2'b01;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {in_idle, in_init, in_track, in_run, in_fail} <= 5'b10000;
            {levels_phase, quantile_phase, confirm_phase} <= 3'b100;
            loops_active <= 1'b0;
            codes_active <= 1'b0;
            parking      <= 1'b0;
        end else begin
            {in_idle, in_init, in_track, in_run, in_fail} <= {next_idle, next_init, next_track, next_run, next_fail};
            {levels_phase, quantile_phase, confirm_phase} <= {next_levels, next_quantile, next_confirm};
            loops_active <= (next_track && !next_quantile) || next_run;
            codes_active <= next_track || next_run || next_fail;
            parking      <= next_track && next_quantile;
        end

    // START LEVELS
    // A retry starts wider than the registers ask, but never so wide that the upper threshold starts
    // above the level-3 samples of a slow, compressed lane, whatever the registers hold.
    logic [7:0]  outer_retry, inner_retry;
    logic [9:0]  outer_level, inner_level;      // quarter LSB
    logic [10:0] error_base;

    assign outer_retry = {1'b0, outer_init} + 8'(attempts) * 8'(RETRY_OUTER);
    assign inner_retry = {1'b0, inner_init} + 8'(attempts) * 8'(RETRY_INNER);
    assign error_base  = {2'b0, trip[6], 2'b0};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            outer_level <= '0;
            inner_level <= '0;
        end else begin
            outer_level <= {((attempts == 0 || outer_retry < 8'(RETRY_OUTER_MAX)) ? outer_retry
                                                                                 : 8'(RETRY_OUTER_MAX)), 2'b0};
            inner_level <= {((attempts == 0 || inner_retry < 8'(RETRY_INNER_MAX)) ? inner_retry
                                                                                 : 8'(RETRY_INNER_MAX)), 2'b0};
        end

    // LEVEL DATAPATH
    // One adder serves every sublevel: the start levels in INIT, one level a cycle, the loop steps of
    // the level in dwell, and the outward step of a held outer level, one half a cycle after a dwell
    // end, when no vote is counted. While the dwell is not split the two halves of a level are equal,
    // so a step computed on the first half is written to both.
    logic        starving, starve_second;
    logic [3:0]  restoring;             // one level a cycle
    logic [1:0]  lane_level;
    logic        lane_half;
    logic [1:0]  lane_write;
    logic signed [11:0] lane_amount;
    logic [8:0]  lane_to;
    logic [6:0]  park_trip;

    assign park_trip = trip[park_slicer];

    assign starving = done_short && levels_phase && (done_level == 2'd1 || done_level == 2'd2)
                      && (dwell_done || starve_second);

    always_comb begin
        lane_level  = in_init ? 2'(init_count - 3'd1) : starving ? (done_level == 2'd1 ? 2'd0 : 2'd3) :
                      parking ? park_level : restoring[1] ? 2'd1 : restoring[2] ? 2'd2 : restoring[3] ? 2'd3 :
                      restoring[0] ? 2'd0 : dwell_level;
        lane_half   = starving ? starve_second : parking ? park[0] : split && half;
        lane_from   = sublevel[{lane_level, lane_half}];
        lane_amount = step_up ? 12'sd1 : -12'sd1;
        lane_write  = {2{loops_active && (step_up || step_down)}} & step_mask;
        if (in_init) begin
            lane_from   = error_base[8:0];
            lane_amount = lane_level[1] ? 12'(lane_level[0] ? outer_level : inner_level)
                                        : -12'(lane_level[0] ? inner_level : outer_level);
            lane_write  = {2{init_count != 3'd0 && init_count != 3'd5}};
        end else if (starving) begin
            lane_amount = done_level == 2'd2 ? 12'(STEP_Q) : -12'(STEP_Q);
            lane_write  = {loops_active && starve_second, loops_active && !starve_second};
        end else if (restoring != '0) begin
            lane_from   = good_level[lane_level];
            lane_amount = '0;
            lane_write  = {2{loops_active}};
        end else if (parking) begin
            // a parked code starts at the level in the parked slicer's own code
            lane_amount = $signed({3'b0, park_trip, 2'b0}) - $signed({1'b0, error_base});
            lane_write  = '0;
        end
        lane_to = clamp_quarter($signed({3'b0, lane_from}) + lane_amount);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            attempts           <= '0;
            track_timeout      <= 1'b0;
            start_seen         <= 1'b0;
            init_count         <= '0;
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
            first_half_short   <= 1'b0;
            dwell_done         <= 1'b0;
            starve_second      <= 1'b0;
            restoring          <= '0;
            done_short         <= 1'b0;
            done_level         <= '0;
            track_cycles       <= '0;
            timeout_next       <= 1'b0;
            level_ok           <= '0;
            starved            <= '0;
            running_short      <= 1'b0;
            restores           <= '0;
            for (int n = 0; n < 8; n++)
                sublevel[n] <= 9'd256;
            update_count <= '0;
            update_level <= '0;
        end else begin
            start_seen    <= start;
            dwell_done    <= 1'b0;
            starve_second <= dwell_done;
            restoring     <= {restoring[2:0], 1'b0};

            for (int n = 0; n < 8; n++)
                if (lane_write[n % 2] && lane_level == 2'(n / 2))
                    sublevel[n] <= lane_to;

            if (in_init) begin
                dwell_level        <= '0;
                half               <= 1'b0;
                half_cycles        <= '0;
                half_end           <= 1'b0;
                blank_count        <= BLANK_BITS'(BLANK_CYCLES);
                votes              <= '0;
                step_up            <= 1'b0;
                step_down          <= 1'b0;
                updates            <= '0;
                first_half_short   <= 1'b0;
                track_cycles       <= '0;
                timeout_next       <= 1'b0;
                level_ok           <= '0;
                starved            <= '0;
                running_short      <= 1'b0;
                update_count <= '0;
                init_count <= init_count + 1'b1;
                if (init_count == 3'd5)
                    init_count <= '0;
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
                    updates <= updates + 14'(count_up_q) + 14'(count_down_q);
                    if (!suspended && (vote_sum >= vote_limit || vote_sum <= -vote_limit)) begin
                        step_up   <= (vote_sum > 0);
                        step_down <= (vote_sum < 0);
                        step_mask <= split ? (half ? 2'b10 : 2'b01) : 2'b11;
                        votes     <= '0;
                    end else if (!suspended) begin
                        votes <= vote_sum;
                    end
                end

                // dwell rotation
                // half_end is registered a cycle ahead. The comparison is >= so that a shorter DWELL
                // written in the middle of a dwell ends it at once instead of never.
                half_end <= !half_end && (half_cycles + 12'd2 >= half_length);
                if (!half_end) begin
                    half_cycles <= half_cycles + 1'b1;
                end else if (!half) begin
                    half               <= 1'b1;
                    half_cycles        <= '0;
                    blank_count        <= BLANK_BITS'(BLANK_CYCLES);
                    votes              <= '0;
                    updates            <= '0;
                    first_half_short   <= (updates < 14'(required));
                end else begin
                    update_count <= updates[13:2];
                    update_level <= dwell_level;
                    level_ok[dwell_level]     <= !short;
                    dwell_done       <= 1'b1;
                    done_level       <= dwell_level;
                    done_short       <= short;
                    dwell_level      <= dwell_level + 1'b1;
                    half             <= 1'b0;
                    half_cycles      <= '0;
                    blank_count      <= BLANK_BITS'(BLANK_CYCLES);
                    votes            <= '0;
                    updates          <= '0;
                    first_half_short <= 1'b0;
                    if (short)
                        running_short <= 1'b1;
                    if (levels_phase) begin
                        if (dwell_level == 2'd1) starved[0] <= short;
                        if (dwell_level == 2'd2) starved[1] <= short;
                    end
                end

                // An inner level that gets too few symbols has its outer threshold beyond it, so
                // the outer level is held and stepped outward once a rotation (the level datapath's
                // starving case) until the inner loop is fed.

                // idle restore
                // Once the quantile loops have run, a short dwell (an idle line, for one) puts every
                // level back to the last good block average instead of letting it wander.
                if (dwell_done && done_short && !levels_phase) begin
                    restoring <= 4'b0001;
                    if (restores != '1)
                        restores <= restores + 1'b1;
                end

                // a dwell that ends short on the block's last cycle is taken into that block directly
                if (block_end)
                    running_short <= 1'b0;
            end

            // the dwell resumes after the parks with fresh votes
            if (parking) begin
                blank_count   <= BLANK_BITS'(BLANK_CYCLES);
                votes         <= '0;
                running_short <= 1'b0;
            end

            // time-out
            if (in_track) begin
                track_cycles <= track_cycles + 1'b1;
                timeout_next <= (track_cycles >= 16'(TIMEOUT_CYCLES - 2));
                if (timeout_next) begin
                    if (attempts == 2'(RETRIES))
                        track_timeout <= 1'b1;
                    else
                        attempts <= attempts + 1'b1;
                end
            end

            if (leave_levels)
                starved <= '0;

            if (start_edge || stop) begin
                attempts      <= '0;
                track_timeout <= 1'b0;
                init_count    <= '0;
            end
        end
    end

    // BLOCK SUMS AND EXTREMES
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            block_count      <= '0;
            summing          <= 1'b0;
            waiting          <= 1'b0;
            ring_level       <= '0;
            ring_pair        <= '0;
            evaluate         <= '0;
            blocks_seen      <= '0;
            last_short       <= 1'b0;
            previous_short   <= 1'b0;
            for (int k = 0; k < 4; k++)
                level_sum[k] <= SUM_BITS'(SUM_START);
        end else begin
            evaluate   <= evaluate_next;
            if (ring_level == 2'd3)
                waiting <= 1'b0;

            // sum ring
            ring_level <= ring_level + 1'b1;
            ring_pair  <= level_pair[ring_level + 2'd1];
            for (int k = 0; k < 3; k++)
                level_sum[k] <= level_sum[k+1];
            level_sum[3] <= summing && loops_active ? ring_total[SUM_BITS-1:0] : level_sum[0];

            if (in_init || parking) begin
                block_count      <= '0;
                summing          <= 1'b1;
                waiting          <= 1'b0;
                evaluate         <= '0;
                blocks_seen      <= '0;
                for (int k = 0; k < 4; k++)
                    level_sum[k] <= SUM_BITS'(SUM_START);
            end else if (loops_active) begin
                block_count <= block_count + 1'b1;
                if (block_end) begin
                    summing        <= 1'b0;
                    waiting        <= 1'b1;
                    previous_short <= last_short;
                    last_short     <= running_short || (half_end && half && short);
                    if (blocks_seen != 2'd2)
                        blocks_seen <= blocks_seen + 1'b1;
                end

                // the next block starts after the evaluation
                if (evaluate[EVAL_CYCLES-1]) begin
                    block_count <= '0;
                    summing     <= 1'b1;
                    for (int k = 0; k < 4; k++)
                        level_sum[k] <= SUM_BITS'(SUM_START);
                end
            end
        end

    // EXTREMES RING
    // The block extremes of the three midpoints rotate as a ring through one pair of comparators, so
    // each midpoint is sampled every third cycle. A midpoint moves at most 1/8 LSB a cycle in the level
    // loops, so a sample misses a peak by at most that much (SAMPLE_MISS), and the spread band is
    // narrowed by it to keep the check as strict as one that sees every cycle. A block restart passes
    // round the ring in three cycles, each head moving its running extremes to the last block's.
    // One adder gives the midpoint at the head of the ring, which the references also follow until the
    // levels first settle. It works a cycle ahead, on the threshold that comes to the head next.
    logic [1:0] following_threshold;
    assign following_threshold = extreme_threshold == 2'd2 ? 2'd0 : extreme_threshold + 1'b1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            head_midpoint <= '0;
        else
            head_midpoint <= {1'b0, level_pair[following_threshold]} + {1'b0, level_pair[following_threshold + 2'd1]};

    // The extremes are kept in quarter LSB, the high one rounded up and the low one down.
    always_comb begin
        logic [10:0] sample;
        sample       = head_midpoint;
        extreme_low  = sample[10:2];
        extreme_high = 9'((10'(sample[10:2]) + 10'(|sample[1:0])));
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            extreme_threshold <= '0;
            extremes_restart  <= 2'd3;
            for (int t = 0; t < 3; t++) begin
                running_low[t]  <= '0;
                running_high[t] <= '0;
                last_low[t]     <= '0;
                last_high[t]    <= '0;
            end
        end else begin
            extreme_threshold <= following_threshold;
            for (int t = 0; t < 2; t++) begin
                running_low[t]  <= running_low[t+1];
                running_high[t] <= running_high[t+1];
                last_low[t]     <= last_low[t+1];
                last_high[t]    <= last_high[t+1];
            end
            running_low[2]  <= running_low[0];
            running_high[2] <= running_high[0];
            last_low[2]     <= last_low[0];
            last_high[2]    <= last_high[0];

            if (in_init || parking) begin
                extremes_restart <= 2'd3;
            end else if (loops_active) begin
                if (extremes_restart != 0) begin
                    extremes_restart <= extremes_restart - 1'b1;
                    last_low[2]      <= running_low[0];
                    last_high[2]     <= running_high[0];
                    running_low[2]   <= extreme_low;
                    running_high[2]  <= extreme_high;
                end else begin
                    if (extreme_low < running_low[0])
                        running_low[2] <= extreme_low;
                    if (extreme_high > running_high[0])
                        running_high[2] <= extreme_high;
                end

                // the next block starts after the evaluation
                if (evaluate[EVAL_CYCLES-1])
                    extremes_restart <= 2'd3;
            end
        end

    // WINDOW CHECKS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            block_mid    <= '0;
            window_high  <= '0;
            window_low   <= '0;
            window_pass  <= 1'b0;
            window_good  <= 1'b0;
            quota_good   <= 1'b0;
            block_good   <= 1'b0;
            moved        <= '0;
            worst_spread <= '0;
            worst_drift  <= '0;
            for (int k = 0; k < 4; k++)
                good_level[k] <= 9'd256;
            for (int t = 0; t < 3; t++) begin
                window_mid[t]   <= '0;
                previous_mid[t] <= '0;
            end
        end else begin
            if (block_end)
                block_good <= !running_short && !(half_end && half && short) && level_ok == 4'b1111;

            if (evaluate[0]) begin
                window_pass  <= 1'b1;
                quota_good   <= blocks_seen == 2'd2 && !last_short && !previous_short && level_ok == 4'b1111;
                worst_spread <= '0;
                worst_drift  <= '0;
            end

            if (evaluate_first) begin
                block_mid   <= fine_t'(ring_total >> (BLOCK_SHIFT - 3));
                window_high <= window_last_high > window_running_high ? window_last_high : window_running_high;
                window_low  <= window_last_low < window_running_low ? window_last_low : window_running_low;
            end

            if (evaluate_drift) begin
                for (int t = 0; t < 3; t++)
                    if (evaluate_threshold == 2'(t)) begin
                        window_mid[t]   <= window_now;
                        previous_mid[t] <= block_mid;
                    end
            end

            if ((check_drift || check_spread) && distance_checked > distance_limit)
                window_pass <= 1'b0;
            if (check_drift && worse)
                worst_drift <= distance_quarter;
            if (check_spread && worse)
                worst_spread <= distance_quarter;
            if (check_move)
                for (int t = 0; t < 3; t++)
                    if (check_threshold == 2'(t))
                        moved[t] <= distance_checked > distance_limit;

            if (evaluate[15])
                window_good <= window_pass && quota_good;

            // the restore values come only from blocks without a short dwell
            for (int k = 0; k < 4; k++)
                if (evaluate[k] && block_good)
                    good_level[k] <= 9'(good_sum >> (BLOCK_SHIFT - 1));

            if (in_init || parking) begin
                window_good <= 1'b0;
                moved       <= '0;
            end
        end

    // REFERENCES, OFFSETS AND QUANTILE PARKS

    logic [2:0] write_slicer, write_index;
    logic [1:0] write_threshold, write_reference;
    sum_t       write_sum;
    logic       write_valid;

    // OFFSET DATAPATH
    // The six offsets rotate as a ring in step with the code writes, so offset[0] always belongs to
    // slicer write_slicer and no offset is selected by a multiplexer. One subtractor writes the offset
    // at the head of the ring: the trip code differences in INIT, and a slicer's quantile midpoint
    // against its reference once the slicer comes round after its last park. The rebase on entering RUN
    // takes each slicer's code sum from the code writes, a cycle after the slicer left the head.
    logic       offset_write;
    fine_t      reference_now;
    sum_t       offset_plus;
    offset_t    offset_next;
    fine_t      offset_minus;

    assign reference_now = reference[write_threshold];

    always_comb begin
        offset_plus  = sum_t'(quantile_average);
        offset_minus = reference_now;   // the offset's slicer is write_slicer, so its threshold is write_threshold
        offset_write = offset_pending && offset_slicer == write_slicer;
        if (in_init) begin
            offset_plus  = sum_t'({4'b0, trip[write_slicer], 5'b10000});
            offset_minus = {trip[6], 5'b0};
            offset_write = 1'b1;
        end else if (rebase != '0) begin
            offset_plus  = write_sum;
            offset_minus = window_mid[write_reference];
        end
        offset_next = offset_t'(offset_plus - sum_t'({4'b0, offset_minus}));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference_follows <= 1'b1;
            rebase            <= '0;
            rebase_done       <= 1'b0;
            rewrites          <= '0;
            park              <= '0;
            park_cycles       <= '0;
            park_last         <= 1'b0;
            park_averaging    <= 1'b0;
            quantile_code     <= '0;
            quantile_votes    <= '0;
            quantile_coarse   <= 1'b0;
            quantile_up       <= 1'b0;
            quantile_down     <= 1'b0;
            quantile_total    <= '0;
            quantile_done     <= 1'b0;
            result_pending    <= 1'b0;
            offset_pending    <= 1'b0;
            offset_slicer     <= '0;
            for (int t = 0; t < 3; t++)
                reference[t] <= 12'd2048;
            for (int s = 0; s < 6; s++)
                offset[s] <= '0;
        end else begin
            rebase         <= {rebase[4:0], 1'b0};
            rebase_done    <= rebase[5];
            result_pending <= 1'b0;

            // offset ring
            for (int s = 0; s < 5; s++)
                offset[s] <= offset[s+1];
            offset[5] <= offset_write ? offset_next : offset[0];
            if (rebase != '0)
                offset[4] <= offset_next;
            if (offset_write && !in_init)
                offset_pending <= 1'b0;

            if (in_init) begin
                reference_follows <= 1'b1;
                quantile_done     <= 1'b0;
                result_pending    <= 1'b0;
                offset_pending    <= 1'b0;
                rebase            <= '0;
                park              <= '0;
            end

            // the midpoints follow the loops until the levels first settle
            if (reference_follows)
                for (int t = 0; t < 3; t++)
                    if (extreme_threshold == 2'(t))
                        reference[t] <= {head_midpoint, 1'b0};

            // hysteretic rewrite
            // A code follows the window average of its midpoint, and only from windows that pass the settle
            // and drift bands with every dwell's quota met, so a short idle that drags the inner levels is
            // never written.
            if (evaluate[EVAL_CYCLES-1] && window_good && in_run) begin
                for (int t = 0; t < 3; t++)
                    if (moved[t])
                        reference[t] <= window_mid[t];
                if (moved != 0 && rewrites != '1)
                    rewrites <= rewrites + 1'b1;
            end

            if (leave_levels) begin
                reference_follows <= 1'b0;
                park              <= '0;
                park_cycles       <= '0;
                park_last         <= 1'b0;
                park_averaging    <= 1'b0;
                for (int t = 0; t < 3; t++)
                    reference[t] <= window_mid[t];
            end

            // The references move to the confirm window and the offsets take the difference, so the
            // codes stay at the quantile midpoints. The references move once every offset has.
            if (leave_confirm)
                rebase <= 6'b000001;
            if (rebase[5])
                for (int t = 0; t < 3; t++)
                    reference[t] <= window_mid[t];

            if (in_track && timeout_next && attempts == 2'(RETRIES)) begin
                reference_follows <= 1'b0;
                rebase            <= '0;
                for (int t = 0; t < 3; t++)
                    reference[t] <= previous_mid[t];
            end else if (in_track && timeout_next) begin
                rebase <= '0;
            end

            // quantile parks
            // The step is taken a cycle after the vote, to keep the vote compare and the code increment
            // in separate cycles.
            if (parking) begin
                quantile_up   <= 1'b0;
                quantile_down <= 1'b0;
                if (quantile_up || quantile_down)
                    quantile_code <= quantile_code_next;

                if (park_cycles == 0) begin
                    quantile_votes <= '0;
                end else if (park_cycles == 1) begin
                    quantile_votes <= '0;
                end else if (park_cycles == 2) begin
                    quantile_code  <= {1'b0, lane_to};
                    quantile_votes <= '0;
                    quantile_up    <= 1'b0;
                    quantile_down  <= 1'b0;
                end else if (park_cycles == PARK_BITS'(BLANK_CYCLES - 1)) begin
                    // the last slicer's offset waits at most six cycles for its place in the ring
                    if (park[1:0] == 2'd0)
                        quantile_total <= TOTAL_BITS'(64 + 4 * 128 + 16 * 128);
                end else if (park_cycles >= PARK_BITS'(BLANK_CYCLES)) begin
                    // Every vote is kept, including the remainder after a step and the votes still in
                    // flight from the previous code. Dropping any of them biases the average, because
                    // the replayed pattern lines the dropped votes up with the steps.
                    if (quantile_sum_votes >= 8'(QUANTILE_VOTES)) begin
                        quantile_up    <= 1'b1;
                        quantile_votes <= quantile_sum_votes - 8'(QUANTILE_VOTES);
                    end else if (quantile_sum_votes <= -8'(QUANTILE_VOTES)) begin
                        quantile_down  <= 1'b1;
                        quantile_votes <= quantile_sum_votes + 8'(QUANTILE_VOTES);
                    end else begin
                        quantile_votes <= quantile_sum_votes;
                    end
                    if (park_averaging)
                        quantile_total <= quantile_total + TOTAL_BITS'(quantile_code);
                end

                park_cycles     <= park_cycles + 1'b1;
                park_last       <= (park_cycles == PARK_BITS'(PARK_CYCLES - 2));
                quantile_coarse <= park_cycles < PARK_BITS'(QUANTILE_COARSE - 1) || park_last;
                park_averaging  <= park_averaging || park_cycles == PARK_BITS'(QUANTILE_SETTLE - 1);
                if (park_last) begin
                    park_cycles      <= '0;
                    park_averaging   <= 1'b0;
                    result_pending   <= park[1:0] == 2'd3;
                    offset_slicer    <= park_slicer;
                    park             <= park + 1'b1;
                    if (park_final)
                        quantile_done <= 1'b1;
                end
            end

            // the slicer's offset is written a cycle after its last park
            if (result_pending)
                offset_pending <= 1'b1;
        end
    end

    // CODE WRITES
    // The data codes are written one slicer a cycle, from a registered sum, and never the parked slicer.

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            write_slicer    <= '0;
            write_threshold <= '0;
            write_sum       <= '0;
            write_valid     <= 1'b0;
            write_index     <= '0;
            write_reference <= '0;
        end else begin
            write_slicer    <= write_slicer == 3'd5 ? 3'd0 : write_slicer + 1'b1;
            write_threshold <= write_threshold == 2'd2 ? 2'd0 : write_threshold + 1'b1;
            write_sum       <= sum_t'({1'b0, reference_now}) + sum_t'(offset[0]);
            write_valid     <= codes_active;
            write_index     <= write_slicer;
            write_reference <= write_threshold;
        end

    // The codes hold while the offsets are rebased on entering RUN, and for the write after it, whose
    // sum was taken before the references moved.
    assign data_write  = write_valid && codes_active && !(parking && write_index == park_slicer)
                         && rebase == '0 && !rebase_done;
    assign data_slicer = write_index;
    assign data_code   = fine_code(write_sum);

    assign loop_write  = loops_active || parking;
    assign loop_slicer = parking ? park_slicer : 3'd6;
    assign loop_code   = parking ? 7'((11'(quantile_code) + 11'd2) >> 2) : error_code;

    // SETTLE COUNT
    // It runs from the first INIT across every retry, so a retried training reads its whole time. Every
    // attempt ends at the time-out, so the count never reaches its top and needs no saturation.
    logic [16:0] settle_cycles;

    if ((RETRIES + 1) * (TIMEOUT_CYCLES + 8) >= 2 ** 17) begin : settle_range
        $error("settle_cycles is too narrow for RETRIES and TIMEOUT_WORDS");
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            settle_cycles <= '0;
        else if (start_edge || stop)
            settle_cycles <= '0;
        else if (in_init || in_track)
            settle_cycles <= settle_cycles + 1'b1;

    assign settle_words = settle_cycles[16:1];

    // STATUS
    always_comb begin
        status = '0;
        status[0 +: 16] = {2'd0, update_level, update_count};
        status[64 +: 16] = {quantile_done, window_good, confirm_phase, quantile_phase, 1'b0, half, dwell_level,
                            2'b0, starved, level_ok};
        status[80 +: 16] = {11'd0, park};
        status[224 +: 16] = {restores, rewrites};
        status[240 +: 16] = {worst_drift, worst_spread};
    end

endmodule
