// Four-level sign-sign LMS threshold tracking for the fuspam PAM4 lane.
module fuspam_track #(
    parameter int SETTLE_WORDS  = 2048,
    parameter int SETTLE_BAND   = 2,      // LSB
    parameter int TIMEOUT_WORDS = 20000,
    parameter int RETRIES       = 2,
    parameter int BLANK_CYCLES  = 16,
    parameter int VOTES         = 4,      // net error votes per quarter LSB step
    parameter int MIRROR_VOTES  = 1,
    parameter int STARVE_STEP   = 4       // LSB per rotation
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [15:0] word_in,
    input  logic [3:0]  err_in,

    input  logic        start,
    input  logic        mirror_mode,
    input  logic [15:0] dwell_words,
    input  logic [48:0] trip_code,
    input  logic [6:0]  outer_init,    // LSB from the error slicer's trip code
    input  logic [6:0]  inner_init,

    output logic [48:0] dac_code,
    output logic [35:0] levels,        // L3..L0, codes with two fractional bits
    output logic [63:0] level_updates, // per level, in its last dwell
    output logic [3:0]  level_ok,
    output logic [3:0]  starved,
    output logic [1:0]  dwell_level,
    output logic [1:0]  attempts,
    output logic [2:0]  state,
    output logic        settled,
    output logic        track_timeout,
    output logic        fail
);

    // STATES
    localparam logic [2:0] IDLE  = 3'd0;
    localparam logic [2:0] INIT  = 3'd1;
    localparam logic [2:0] TRACK = 3'd2;
    localparam logic [2:0] RUN   = 3'd3;
    localparam logic [2:0] FAIL  = 3'd4;

    localparam int CODE_MAX_Q     = 127 * 4;
    localparam int SETTLE_CYCLES  = 2 * SETTLE_WORDS;
    localparam int TIMEOUT_CYCLES = 2 * TIMEOUT_WORDS;
    localparam int STEP_Q         = 4 * STARVE_STEP;

    typedef logic signed [12:0] wide_t;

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

    function automatic wide_t code_value(input logic [6:0] code);
        return wide_t'({6'b0, code});
    endfunction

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

    // The lane launches word_in and err_in on the falling edge, so both are captured before any logic.
    logic [15:0] word;
    logic [3:0]  err;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            word <= '0;
            err  <= '0;
        end else begin
            word <= word_in;
            err  <= err_in;
        end

    logic [1:0] symbol [8];
    logic [1:0] last_odd;
    always_comb
        for (int i = 0; i < 8; i++)
            symbol[i] = gray_level(word[15-2*i -: 2]);

    // PATTERN FILTER
    // In mirror mode the first half of a dwell takes predecessor k and the second half 3-k.
    logic       half;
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
            take = (symbol[2*j] == dwell_level) && (!mirror_mode || previous == wanted_previous);
            if (take && err[3-j])  count_up++;
            if (take && !err[3-j]) count_down++;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count_up_q   <= '0;
            count_down_q <= '0;
        end else begin
            count_up_q   <= count_up;
            count_down_q <= count_down;
        end

    // LEVELS
    // Each level is the mean of two sublevels, in quarter LSB relative to the error slicer's trip code.
    // The sublevels move together in normal mode and apart in mirror mode.
    logic signed [10:0] sublevel [8];      // index 2k + half
    logic signed [11:0] level_pair [4];    // twice the level
    wide_t level_floor, level_ceiling;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            level_floor   <= -13'sd256;
            level_ceiling <= 13'sd252;
        end else begin
            level_floor   <= -(code_value(trip[6]) <<< 2);
            level_ceiling <= wide_t'(CODE_MAX_Q) - (code_value(trip[6]) <<< 2);
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            for (int k = 0; k < 4; k++)
                level_pair[k] <= '0;
        else
            for (int k = 0; k < 4; k++)
                level_pair[k] <= 12'(sublevel[2*k]) + 12'(sublevel[2*k+1]);

    // THRESHOLDS
    // Level sums, midpoints and codes are registered one after the other to keep each adder in its own cycle.
    logic signed [8:0] midpoint [3];
    logic [6:0] threshold_code [6];
    logic [6:0] error_code;
    logic signed [10:0] dwell_sublevel;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int t = 0; t < 3; t++)
                midpoint[t] <= '0;
            dwell_sublevel <= '0;
            error_code     <= 7'd64;
        end else begin
            for (int t = 0; t < 3; t++)
                midpoint[t] <= 9'((wide_t'(level_pair[t]) + wide_t'(level_pair[t+1]) + 13'sd8) >>> 4);
            dwell_sublevel <= sublevel[{dwell_level, half}];
            error_code     <= clamp_code(code_value(trip[6]) + ((wide_t'(dwell_sublevel) + 13'sd2) >>> 2));
        end

    always_comb
        for (int s = 0; s < 6; s++)
            threshold_code[s] = clamp_code(code_value(trip[s]) + wide_t'(midpoint[s % 3]));

    // DWELL TIMING
    // The dwell length and mode are register settings, so the derived limits are registered
    // to keep them off the loop paths.
    logic [15:0] half_cycles, half_length, last_cycle;
    logic [7:0]  blank_count;
    logic        half_end;

    assign half_length = (dwell_words > 16'(BLANK_CYCLES + 4)) ? dwell_words : 16'(BLANK_CYCLES + 4);
    assign half_end    = (half_cycles == last_cycle);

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
            required   <= mirror_mode ? (half_length - 16'(BLANK_CYCLES)) >> 4
                                      : (half_length - 16'(BLANK_CYCLES)) >> 2;
        end

    assign short    = (updates < required) || first_half_short;

    // LOOP STEP
    logic signed [7:0] votes, vote_sum, vote_limit;
    logic        suspended, step_up, step_down;
    logic [7:0]  step_mask, dwell_mask;

    assign vote_limit = mirror_mode ? 8'(MIRROR_VOTES) : 8'(VOTES);
    assign vote_sum   = votes + $signed({5'b0, count_up_q}) - $signed({5'b0, count_down_q});
    assign suspended  = (dwell_level == 2'd0 && starved[1]) || (dwell_level == 2'd3 && starved[2]);

    always_comb
        for (int n = 0; n < 8; n++)
            dwell_mask[n] = (n / 2 == int'(dwell_level)) && (!mirror_mode || n % 2 == int'(half));

    // SETTLE WINDOW
    logic signed [8:0] reference [3];
    logic [12:0] stable_cycles;
    logic [16:0] track_cycles;
    logic        moved, start_seen;

    always_comb begin
        moved = 1'b0;
        for (int t = 0; t < 3; t++)
            if (wide_t'(midpoint[t]) - wide_t'(reference[t]) > wide_t'(SETTLE_BAND) ||
                wide_t'(reference[t]) - wide_t'(midpoint[t]) > wide_t'(SETTLE_BAND))
                moved = 1'b1;
    end

    // SEQUENCER AND LOOPS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state              <= IDLE;
            attempts           <= '0;
            start_seen         <= 1'b0;
            last_odd           <= '0;
            dwell_level        <= '0;
            half               <= 1'b0;
            half_cycles        <= '0;
            blank_count        <= '0;
            votes              <= '0;
            step_up            <= 1'b0;
            step_down          <= 1'b0;
            step_mask          <= '0;
            updates            <= '0;
            first_half_updates <= '0;
            first_half_short   <= 1'b0;
            stable_cycles      <= '0;
            track_cycles       <= '0;
            level_ok           <= '0;
            starved            <= '0;
            track_timeout      <= 1'b0;
            for (int n = 0; n < 8; n++)
                sublevel[n] <= '0;
            for (int k = 0; k < 4; k++)
                update_count[k] <= '0;
            for (int t = 0; t < 3; t++)
                reference[t] <= '0;
            dac_code <= {7{7'd64}};
        end else begin
            start_seen <= start;
            last_odd   <= symbol[7];

            case (state)
                IDLE: if (start && !start_seen) state <= INIT;

                RUN, FAIL: if (start && !start_seen) begin
                    attempts      <= '0;
                    track_timeout <= 1'b0;
                    state         <= INIT;
                end

                INIT: begin
                    for (int h = 0; h < 2; h++) begin
                        sublevel[6+h] <= clamp_level( (code_value(outer_init) <<< 2), level_floor, level_ceiling);
                        sublevel[4+h] <= clamp_level( (code_value(inner_init) <<< 2), level_floor, level_ceiling);
                        sublevel[2+h] <= clamp_level(-(code_value(inner_init) <<< 2), level_floor, level_ceiling);
                        sublevel[h]   <= clamp_level(-(code_value(outer_init) <<< 2), level_floor, level_ceiling);
                    end
                    dwell_level        <= '0;
                    half               <= 1'b0;
                    half_cycles        <= '0;
                    blank_count        <= 8'(BLANK_CYCLES);
                    votes              <= '0;
                    step_up            <= 1'b0;
                    step_down          <= 1'b0;
                    updates            <= '0;
                    first_half_updates <= '0;
                    first_half_short   <= 1'b0;
                    stable_cycles      <= '0;
                    track_cycles       <= '0;
                    level_ok           <= '0;
                    starved            <= '0;
                    for (int k = 0; k < 4; k++)
                        update_count[k] <= '0;
                    state <= TRACK;
                end

                default: ;
            endcase

            if (state == TRACK || state == RUN) begin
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
                    dwell_level      <= dwell_level + 1'b1;
                    half             <= 1'b0;
                    half_cycles      <= '0;
                    blank_count      <= 8'(BLANK_CYCLES);
                    votes            <= '0;
                    updates          <= '0;
                    first_half_short <= 1'b0;

                    // An inner level that gets too few symbols has its outer threshold beyond it, so
                    // the outer level is held and stepped outward once a rotation until the inner loop is fed.
                    if (dwell_level == 2'd1) begin
                        starved[1] <= short;
                        if (short)
                            for (int h = 0; h < 2; h++)
                                sublevel[h] <= clamp_level(wide_t'(sublevel[h]) - wide_t'(STEP_Q),
                                                           level_floor, level_ceiling);
                    end
                    if (dwell_level == 2'd2) begin
                        starved[2] <= short;
                        if (short)
                            for (int h = 0; h < 2; h++)
                                sublevel[6+h] <= clamp_level(wide_t'(sublevel[6+h]) + wide_t'(STEP_Q),
                                                             level_floor, level_ceiling);
                    end
                end

                if (state == TRACK) begin
                    // settle window
                    if (moved) begin
                        for (int t = 0; t < 3; t++)
                            reference[t] <= midpoint[t];
                        stable_cycles <= '0;
                    end else if (stable_cycles != 13'(SETTLE_CYCLES)) begin
                        stable_cycles <= stable_cycles + 1'b1;
                    end

                    // exit and time-out
                    track_cycles <= track_cycles + 1'b1;
                    if (stable_cycles == 13'(SETTLE_CYCLES) && level_ok == 4'b1111 && !moved) begin
                        state <= RUN;
                    end else if (track_cycles == 17'(TIMEOUT_CYCLES - 1)) begin
                        if (attempts == 2'(RETRIES)) begin
                            state         <= FAIL;
                            track_timeout <= 1'b1;
                        end else begin
                            attempts <= attempts + 1'b1;
                            state    <= INIT;
                        end
                    end
                end
            end

            // DAC CODES
            // Data thresholds are frozen in RUN and FAIL, and only the error slicer follows the dwell.
            if (state == TRACK) begin
                for (int s = 0; s < 6; s++)
                    dac_code[7*s +: 7] <= threshold_code[s];
            end
            if (state == TRACK || state == RUN)
                dac_code[48:42] <= error_code;
        end
    end

    // STATUS
    always_comb begin
        for (int k = 0; k < 4; k++) begin
            levels[9*k +: 9]          = 9'((code_value(trip[6]) <<< 2) + (wide_t'(level_pair[k]) >>> 1));
            level_updates[16*k +: 16] = update_count[k];
        end
    end

    assign settled = (state == RUN);
    assign fail    = (state == FAIL);

endmodule
