// Offset trim and trip-code search of the seven slicers, one slicer at a time, with the CTLE muted.
module fuspam_cal #(
    parameter int VOTES         = 64,     // decisions per majority
    parameter int FINE_VOTES    = 256,    // decisions per count of the trim walk
    parameter int BLANK_CYCLES  = 16,
    parameter int TIMEOUT_WORDS = 4096
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [15:0] word,
    input  logic [3:0]  err,
    input  logic        start,
    input  logic        stop,             // abandon a calibration without results

    output logic        busy,
    output logic        done,             // one cycle, trims and trip codes final

    // The top holds the lane's codes. Calibration writes the slicer under test, and the top parks
    // the rest of its phase around it.
    output logic        code_write,
    output logic [2:0]  code_slicer,
    output logic [6:0]  code_value,
    output logic        trim_write,
    output logic [2:0]  trim_slicer,
    output logic [5:0]  trim_value,
    output logic        trip_write,
    output logic [2:0]  trip_slicer,
    output logic [6:0]  trip_value,

    output logic [6:0]  failed,
    output logic        timeout,
    output logic [15:0] cal_words
);

    // STEPS
    localparam logic [2:0] TRIM       = 3'd0;
    localparam logic [2:0] TRIM_FLOOR = 3'd1;
    localparam logic [2:0] TRIP_FIRST = 3'd2;
    localparam logic [2:0] TRIP       = 3'd3;
    localparam logic [2:0] TRIM_CHECK = 3'd4;
    localparam logic [2:0] TRIM_WALK  = 3'd5;

    localparam int TIMEOUT_CYCLES = 2 * TIMEOUT_WORDS;
    localparam logic [9:0] MAJORITY       = 10'(VOTES / 2);
    localparam logic [9:0] LAST_VOTE      = 10'(VOTES - 4);
    localparam logic [9:0] FINE_MAJORITY  = 10'(FINE_VOTES / 2);
    localparam logic [9:0] FINE_LAST_VOTE = 10'(FINE_VOTES - 4);

    logic [2:0]  slicer;
    logic [2:0]  step;
    logic [2:0]  bit_index;
    logic [5:0]  trim;                    // of the slicer under test
    logic [6:0]  code;
    logic        direction_up;
    logic [9:0]  previous_count;

    logic        measuring, finished;
    logic [$clog2(BLANK_CYCLES+1)-1:0] blank_count;
    logic [9:0]  vote_count, high_count;
    logic        fine;                    // the trim walk counts FINE_VOTES decisions
    logic [13:0] cycles;
    logic        expiring;                // the next cycle is the last before the time-out
    logic        high;

    // DECISIONS OF THE SLICER UNDER TEST
    // The other data slicers of the phase are parked at the end codes, so the Gray level of each symbol
    // is a valid thermometer count and slicer i of the phase is high exactly when the level is above i.
    function automatic logic [1:0] gray_level(input logic [1:0] gray);
        case (gray)
            2'b00:   return 2'd0;
            2'b01:   return 2'd1;
            2'b11:   return 2'd2;
            default: return 2'd3;
        endcase
    endfunction

    logic [3:0] decision;
    logic [2:0] decision_count;
    logic [1:0] position;

    assign position = (slicer >= 3'd3) ? 2'(slicer - 3'd3) : slicer[1:0];

    always_comb begin
        for (int j = 0; j < 4; j++) begin
            if (slicer == 3'd6)
                decision[j] = err[3-j];
            else if (slicer < 3'd3)
                decision[j] = gray_level(word[15-4*j -: 2]) > position;
            else
                decision[j] = gray_level(word[13-4*j -: 2]) > position;
        end
        decision_count = 3'(decision[0]) + 3'(decision[1]) + 3'(decision[2]) + 3'(decision[3]);
    end

    // Data that leaks through the muted CTLE widens the spread of decisions around the trip point, so the
    // walk that rounds the trim counts four times as many decisions as the search.
    assign fine = step == TRIM_CHECK || step == TRIM_WALK;
    assign high = high_count > (fine ? FINE_MAJORITY : MAJORITY);

    // Of the two codes or trims around the change, the one whose count lies nearer half the votes is
    // kept. A tie keeps the lower code in the trip search and the lower trim in the trim walk.
    logic [10:0] count_pair;
    logic        nearer_high;
    assign count_pair  = 11'(high_count) + 11'(previous_count);
    assign nearer_high = fine ? count_pair > 11'(FINE_VOTES) : count_pair >= 11'(VOTES);

    // END OF A SLICER
    logic failing, next_slicer;

    always_comb begin
        failing = 1'b0;
        case (step)
            TRIM:       failing = bit_index == 0 && high && trim == 6'd63;
            TRIM_FLOOR: failing = !high;
            TRIP_FIRST: failing = (high && code == 7'd127) || (!high && code == 7'd0);
            TRIM_CHECK, TRIM_WALK: failing = 1'b0;
            default:    failing = high == direction_up && ((direction_up && code == 7'd127) || (!direction_up && code == 7'd0));
        endcase
        next_slicer = failing || (step == TRIP && high != direction_up);
    end

    // OUTPUTS
    assign code_write  = busy;
    assign code_slicer = slicer;
    assign code_value  = code;
    assign trim_write  = busy;
    assign trim_slicer = slicer;
    assign trim_value  = trim;
    assign cal_words   = {3'd0, cycles[13:1]};

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy           <= 1'b0;
            done           <= 1'b0;
            failed         <= '0;
            timeout        <= 1'b0;
            trip_write     <= 1'b0;
            trip_value     <= 7'd64;
            trip_slicer    <= '0;
            trim           <= 6'd32;
            slicer         <= '0;
            step           <= TRIM;
            bit_index      <= '0;
            code           <= 7'd64;
            direction_up   <= 1'b0;
            previous_count <= '0;
            measuring      <= 1'b0;
            finished       <= 1'b0;
            blank_count    <= '0;
            vote_count     <= '0;
            high_count     <= '0;
            cycles         <= '0;
            expiring       <= 1'b0;
        end else begin
            trip_write  <= 1'b0;
            trip_slicer <= slicer;
            done        <= 1'b0;
            finished    <= 1'b0;
            expiring <= busy && !start && !stop && cycles == 14'(TIMEOUT_CYCLES - 2);

            // measurement
            // Every change of a code or trim starts a new measurement, whose first decisions are
            // dropped while the new code passes the output register, the lane and the capture register.
            if (measuring) begin
                if (blank_count != 0) begin
                    blank_count <= blank_count - 1'b1;
                end else begin
                    high_count <= high_count + 10'(decision_count);
                    vote_count <= vote_count + 10'd4;
                    if (vote_count == (fine ? FINE_LAST_VOTE : LAST_VOTE)) begin
                        measuring <= 1'b0;
                        finished  <= 1'b1;
                    end
                end
            end

            if (start) begin
                busy      <= 1'b1;
                failed    <= '0;
                timeout   <= 1'b0;
                cycles    <= '0;
                slicer    <= '0;
                step      <= TRIM;
                bit_index <= 3'd5;
                code      <= 7'd64;
                trim        <= 6'd32;
                measuring   <= 1'b1;
                finished    <= 1'b0;
                blank_count <= $bits(blank_count)'(BLANK_CYCLES);
                vote_count  <= '0;
                high_count  <= '0;
            end else if (stop) begin
                busy      <= 1'b0;
                measuring <= 1'b0;
                failed    <= '0;
                timeout   <= 1'b0;
                cycles    <= '0;
            end else if (busy) begin
                cycles    <= cycles + 1'b1;

                if (expiring) begin
                    // time-out flags the slicer under test and those not reached
                    for (int s = 0; s < 7; s++)
                        if (s >= int'(slicer)) failed[s] <= 1'b1;
                    timeout   <= 1'b1;
                    busy      <= 1'b0;
                    done      <= 1'b1;
                    measuring <= 1'b0;
                end else if (finished) begin
                    case (step)
                        // successive approximation from the MSB, a trial bit stays while the output is high
                        TRIM: begin
                            if (!high)
                                trim[bit_index] <= 1'b0;
                            if (bit_index != 0) begin
                                trim[bit_index - 1'b1] <= 1'b1;
                                bit_index <= bit_index - 1'b1;
                            end else if (!high && trim == 6'd1) begin
                                step <= TRIM_FLOOR;
                                trim <= 6'd0;
                            end else if (!failing) begin
                                step <= TRIM_CHECK;
                            end
                        end

                        // The successive approximation can end a step low or high when its last votes
                        // are close to even under noise, so the trim is walked to the change and the
                        // code whose count lies nearer half the votes is kept (the lower one on a tie).
                        TRIM_CHECK: begin
                            direction_up   <= high;
                            previous_count <= high_count;
                            if ((high && trim == 6'd63) || (!high && trim == 6'd0)) begin
                                step <= TRIP_FIRST;
                                code <= 7'd64;
                            end else begin
                                step <= TRIM_WALK;
                                trim <= high ? trim + 1'b1 : trim - 1'b1;
                            end
                        end

                        TRIM_WALK: begin
                            if (high != direction_up) begin
                                if (direction_up)
                                    trim <= nearer_high ? trim : trim - 1'b1;
                                else
                                    trim <= nearer_high ? trim + 1'b1 : trim;
                                step <= TRIP_FIRST;
                                code <= 7'd64;
                            end else if ((direction_up && trim == 6'd63) || (!direction_up && trim == 6'd0)) begin
                                step <= TRIP_FIRST;
                                code <= 7'd64;
                            end else begin
                                previous_count <= high_count;
                                trim <= direction_up ? trim + 1'b1 : trim - 1'b1;
                            end
                        end

                        // trim 0 has not been tried by the search itself
                        TRIM_FLOOR: begin
                            if (high) begin
                                step <= TRIP_FIRST;
                                code <= 7'd64;
                            end
                        end

                        TRIP_FIRST: begin
                            direction_up   <= high;
                            previous_count <= high_count;
                            if (!failing) begin
                                step <= TRIP;
                                code <= high ? code + 1'b1 : code - 1'b1;
                            end
                        end

                        // The trip code is the one of the two codes around the change whose count lies
                        // nearer half the votes, which rounds to the nearer code when there is noise.
                        TRIP: begin
                            if (high != direction_up) begin
                                if (direction_up)
                                    trip_value <= nearer_high ? code : code - 1'b1;
                                else
                                    trip_value <= nearer_high ? code + 1'b1 : code;
                                trip_write <= 1'b1;
                            end else if (failing) begin
                                trip_value <= code;
                                trip_write <= 1'b1;
                            end else begin
                                previous_count <= high_count;
                                code <= direction_up ? code + 1'b1 : code - 1'b1;
                            end
                        end

                        default: ;
                    endcase

                    if (failing)
                        failed[slicer] <= 1'b1;

                    if (next_slicer && slicer == 3'd6) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        if (next_slicer) begin
                            slicer    <= slicer + 1'b1;
                            step      <= TRIM;
                            bit_index <= 3'd5;
                            code      <= 7'd64;
                            trim      <= 6'd32;
                        end
                        measuring   <= 1'b1;
                        blank_count <= $bits(blank_count)'(BLANK_CYCLES);
                        vote_count  <= '0;
                        high_count  <= '0;
                    end
                end
            end
        end
    end

endmodule
