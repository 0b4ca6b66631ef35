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
    logic [11:0]  dwell_words;
    logic [6:0]   outer_init, inner_init;
    logic         reg_trim_write;
    logic [2:0]   reg_trim_slicer;
    logic [5:0]   reg_trim_value;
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
    logic         cal_code_write, cal_trim_write, cal_trip_write;
    logic [2:0]   cal_code_slicer, cal_trim_slicer, cal_trip_slicer;
    logic [6:0]   cal_code_value, cal_trip_value;
    logic [5:0]   cal_trim_value;
    logic [6:0]   cal_failed;
    logic [15:0]  cal_words;

    fuspam_regs regs (
        .clk, .rst_n(reset_n),
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .start, .clear_counters, .mirror_mode, .live_traffic, .skip_cal,
        .dwell_words, .outer_init, .inner_init,
        .trim_write(reg_trim_write), .trim_slicer(reg_trim_slicer), .trim_value(reg_trim_value), .trim_code,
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
        .code_write(cal_code_write), .code_slicer(cal_code_slicer), .code_value(cal_code_value),
        .trim_write(cal_trim_write), .trim_slicer(cal_trim_slicer), .trim_value(cal_trim_value),
        .trip_write(cal_trip_write), .trip_slicer(cal_trip_slicer), .trip_value(cal_trip_value),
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
    // Every start stops the core, so its time-out and settle count clear even when calibration fails.
    logic       track_start;
    logic [2:0] track_state;
    logic       loop_write, data_write;
    logic [2:0] loop_slicer, data_slicer;
    logic [6:0] loop_code, data_code;

    fuspam_track track (
        .clk, .rst_n(reset_n),
        .word, .err,
        .start(track_start),
        .stop(start),
        .mirror_mode, .dwell_words,
        .trip_code,
        .outer_init, .inner_init,
        .checker_ok(checker_clean || live_traffic),
        .loop_write, .loop_slicer, .loop_code,
        .data_write, .data_slicer, .data_code,
        .levels,
        .state(track_state),
        .attempts,
        .track_timeout,
        .settle_words,
        .status(track_status)
    );

    // SEQUENCER
    // The core is started a few cycles after the trip codes are final.
    logic [1:0] phase;
    logic [2:0] launch;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase       <= PHASE_IDLE;
            launch      <= '0;
            track_start <= 1'b0;
        end else begin
            track_start <= 1'b0;
            if (launch != 0) begin
                launch      <= launch - 1'b1;
                track_start <= (launch == 3'd1);
            end

            if (start) begin
                if (skip_cal) begin
                    phase  <= PHASE_CORE;
                    launch <= 3'd4;
                end else begin
                    phase  <= PHASE_CAL;
                    launch <= '0;
                end
            end else if (phase == PHASE_CAL && cal_done) begin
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

    // LANE CODES
    // These registers are the only copy of each code. Calibration and the tracking core write them
    // through their ports, and the register block reads them.
    logic       calibrating, tracking;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            calibrating <= 1'b0;
            tracking    <= 1'b0;
        end else begin
            calibrating <= (start && !skip_cal) || (calibrating && !start && !cal_done);
            tracking    <= (start && skip_cal) || (phase == PHASE_CAL && cal_done && cal_failed == 0 && !cal_timeout)
                        || (tracking && !start);
        end

    // While a data slicer is calibrated, the data slicers below it in its phase are parked at code 0
    // and those above it at 127, so the phase's Gray level counts the slicers that are high.
    function automatic logic [48:0] park(input logic [2:0] under_test, input logic [6:0] test_code);
        logic [48:0] codes;
        codes = {7{7'd64}};
        for (int s = 0; s < 6; s++) begin
            if (int'(under_test) < 6 && s / 3 == int'(under_test) / 3) begin
                if (s < int'(under_test))
                    codes[7*s +: 7] = 7'd0;
                else if (s > int'(under_test))
                    codes[7*s +: 7] = 7'd127;
            end
        end
        for (int s = 0; s < 7; s++)
            if (under_test == 3'(s))
                codes[7*s +: 7] = test_code;
        return codes;
    endfunction

    logic [2:0] trim_slicer;
    logic [5:0] trim_value;

    assign trim_slicer = calibrating ? cal_trim_slicer : reg_trim_slicer;
    assign trim_value  = calibrating ? cal_trim_value : reg_trim_value;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            dac_code  <= {7{7'd64}};
            trim_code <= {7{6'd32}};
            trip_code <= {7{7'd64}};
        end else begin
            // dac codes, at mid code outside calibration and tracking
            if (calibrating && cal_code_write)
                dac_code <= park(cal_code_slicer, cal_code_value);
            for (int s = 0; s < 7; s++) begin
                if (tracking && data_write && data_slicer == 3'(s))
                    dac_code[7*s +: 7] <= data_code;
                if (tracking && loop_write && loop_slicer == 3'(s))
                    dac_code[7*s +: 7] <= loop_code;
            end
            if (start || cal_done)
                dac_code <= {7{7'd64}};

            // trims, which calibration owns while it runs
            for (int s = 0; s < 7; s++)
                if ((calibrating ? cal_trim_write : reg_trim_write) && trim_slicer == 3'(s))
                    trim_code[6*s +: 6] <= trim_value;
            // A start presets the trims for calibration, and a restart without calibration drops the trims
            // of one it abandons.
            if ((start && !skip_cal) || (start && calibrating))
                trim_code <= {7{6'd32}};

            // trip codes
            for (int s = 0; s < 7; s++)
                if (calibrating && cal_trip_write && cal_trip_slicer == 3'(s))
                    trip_code[7*s +: 7] <= cal_trip_value;
            if (start)
                trip_code <= {7{7'd64}};
        end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cal     <= 1'b0;
            trained <= 1'b0;
            fail    <= 1'b0;
        end else begin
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
