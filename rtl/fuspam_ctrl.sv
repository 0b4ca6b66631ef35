// Logic of the fuspam lane: offset calibration, training, PRBS7 check, registers and the 2:1 gearbox.
module fuspam_ctrl #(
    parameter int CAL_BLANK_CYCLES  = 16,
    parameter int CAL_TIMEOUT_WORDS = 4096
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [15:0] word_in,
    input  logic [3:0]  err_in,

    output logic [48:0] dac_code,
    output logic [41:0] trim_code,
    output logic        cal,

    output logic [31:0] rx_word,
    output logic        rx_valid,

    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    output logic        trained,
    output logic        fail
);

    // STATES
    localparam logic [2:0] IDLE  = 3'd0;
    localparam logic [2:0] CAL   = 3'd1;
    localparam logic [2:0] INIT  = 3'd2;
    localparam logic [2:0] TRACK = 3'd3;
    localparam logic [2:0] RUN   = 3'd4;
    localparam logic [2:0] FAIL  = 3'd5;

    // Sequencer phases, refined in CORE by the tracking core's own state
    localparam logic [1:0] PHASE_IDLE     = 2'd0;
    localparam logic [1:0] PHASE_CAL      = 2'd1;
    localparam logic [1:0] PHASE_CORE     = 2'd2;
    localparam logic [1:0] PHASE_CAL_FAIL = 2'd3;

    localparam logic [2:0] CORE_IDLE  = 3'd0;
    localparam logic [2:0] CORE_INIT  = 3'd1;
    localparam logic [2:0] CORE_TRACK = 3'd2;
    localparam logic [2:0] CORE_RUN   = 3'd3;

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // WORD CAPTURE
    // The lane launches word_in and err_in on the falling edge, so they are registered before any logic.
    logic [15:0] word;
    logic [3:0]  err;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            word <= '0;
            err  <= '0;
        end else begin
            word <= word_in;
            err  <= err_in;
        end

    // REGISTERS
    logic         start, clear_counters, mirror_mode, live_traffic, skip_cal;
    logic [15:0]  dwell_words;
    logic [6:0]   outer_init, inner_init;
    logic [41:0]  trim;
    logic         trim_load;
    logic [2:0]   state;
    logic [48:0]  trip_code;
    logic [35:0]  levels;
    logic [1:0]   attempts;
    logic         track_timeout;
    logic [15:0]  settle_words;
    logic [255:0] track_status;
    logic         checker_locked, checker_clean;
    logic [31:0]  errors, symbols;

    logic         cal_busy, cal_done, cal_timeout;
    logic [48:0]  cal_dac_code, cal_trip_code;
    logic [41:0]  cal_trim_code;
    logic [6:0]   cal_failed;
    logic [15:0]  cal_words;

    fuspam_regs regs (
        .clk, .rst_n(reset_n),
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .start, .clear_counters, .mirror_mode, .live_traffic, .skip_cal,
        .dwell_words, .outer_init, .inner_init,
        .trim, .trim_load, .trim_value(cal_trim_code),
        .state, .cal_timeout, .track_timeout, .cal_failed, .attempts,
        .checker_locked, .settle_words, .cal_words, .levels,
        .dac_code, .trip_code, .errors, .symbols, .track_status
    );

    // OFFSET CALIBRATION
    fuspam_cal #(
        .BLANK_CYCLES(CAL_BLANK_CYCLES),
        .TIMEOUT_WORDS(CAL_TIMEOUT_WORDS)
    ) calibration (
        .clk, .rst_n(reset_n),
        .word, .err,
        .start(start && !skip_cal),
        .stop(start && skip_cal),
        .busy(cal_busy), .done(cal_done),
        .dac_code(cal_dac_code), .trim_code(cal_trim_code), .trip_code(cal_trip_code),
        .failed(cal_failed), .timeout(cal_timeout), .cal_words
    );

    // PRBS7 CHECKER
    fuspam_prbs7_check prbs7 (
        .clk, .rst_n(reset_n),
        .word,
        .clear(clear_counters || start),
        .locked(checker_locked), .clean(checker_clean),
        .errors, .symbols
    );

    // TRACKING CORE
    logic        track_start;
    logic [48:0] track_dac_code;
    logic [2:0]  track_state;

    fuspam_track track (
        .clk, .rst_n(reset_n),
        .word, .err,
        .start(track_start),
        .mirror_mode, .dwell_words,
        .trip_code,
        .outer_init, .inner_init,
        .checker_ok(checker_clean || live_traffic),
        .dac_code(track_dac_code),
        .levels,
        .state(track_state),
        .attempts,
        .track_timeout,
        .settle_words,
        .status(track_status)
    );

    // SEQUENCER
    // The core is started a few cycles after the trip codes change, because it keeps a registered
    // copy of them and derives its level limits from that copy.
    logic [1:0] phase;
    logic [2:0] launch;

    assign trim_load = cal_done && phase == PHASE_CAL;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase       <= PHASE_IDLE;
            launch      <= '0;
            track_start <= 1'b0;
            trip_code   <= {7{7'd64}};
        end else begin
            track_start <= 1'b0;
            if (launch != 0) begin
                launch      <= launch - 1'b1;
                track_start <= (launch == 3'd1);
            end

            if (start) begin
                if (skip_cal) begin
                    phase     <= PHASE_CORE;
                    trip_code <= {7{7'd64}};
                    launch    <= 3'd4;
                end else begin
                    phase  <= PHASE_CAL;
                    launch <= '0;
                end
            end else if (phase == PHASE_CAL && cal_done) begin
                trip_code <= cal_trip_code;
                if (cal_failed != 0 || cal_timeout) begin
                    phase <= PHASE_CAL_FAIL;
                end else begin
                    phase  <= PHASE_CORE;
                    launch <= 3'd4;
                end
            end
        end

    always_comb
        case (phase)
            PHASE_IDLE:     state = IDLE;
            PHASE_CAL:      state = CAL;
            PHASE_CAL_FAIL: state = FAIL;
            default:
                if (launch != 0)
                    state = INIT;
                else case (track_state)
                    CORE_IDLE, CORE_INIT: state = INIT;
                    CORE_TRACK:           state = TRACK;
                    CORE_RUN:             state = RUN;
                    default:              state = FAIL;
                endcase
        endcase

    // LANE CODES AND STATUS
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            dac_code  <= {7{7'd64}};
            trim_code <= {7{6'd32}};
            cal       <= 1'b0;
            trained   <= 1'b0;
            fail      <= 1'b0;
        end else begin
            case (phase)
                PHASE_CAL: begin
                    dac_code  <= cal_dac_code;
                    trim_code <= cal_trim_code;
                end
                PHASE_CORE: begin
                    dac_code  <= track_dac_code;
                    trim_code <= trim;
                end
                default: begin
                    dac_code  <= {7{7'd64}};
                    trim_code <= trim;
                end
            endcase
            cal     <= cal_busy;
            trained <= state == RUN;
            fail    <= state == FAIL;
        end

    // GEARBOX
    fuspam_gearbox gearbox (
        .clk, .rst_n(reset_n),
        .word,
        .enable(trained),
        .rx_word, .rx_valid
    );

endmodule
