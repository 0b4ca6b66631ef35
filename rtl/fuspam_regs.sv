// Sixteen-bit register block of fuspam_ctrl, read data registered one cycle after the address.
module fuspam_regs #(
    parameter int DWELL_MIN = 64,         // words, the shortest dwell whose quota a split dwell still meets
    parameter int DWELL_MAX = 512         // words, the longest that trains inside the TRACK time-out
) (
    input  logic         clk,
    input  logic         rst_n,

    input  logic [5:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_we,
    output logic [15:0]  reg_rdata,

    // control
    output logic         start,
    output logic         clear_counters,
    output logic         mirror_mode,
    output logic         live_traffic,
    output logic         skip_cal,
    output logic [11:0]  dwell_words,
    output logic [6:0]   outer_init,
    output logic [6:0]   inner_init,
    output logic         trim_write,      // TRIM writes go to the top's trim register
    output logic [2:0]   trim_slicer,
    output logic [5:0]   trim_value,
    input  logic [41:0]  trim_code,

    // status
    input  logic [2:0]   state,
    input  logic         cal_timeout,
    input  logic         track_timeout,
    input  logic [6:0]   cal_failed,
    input  logic [1:0]   attempts,
    input  logic         checker_locked,
    input  logic [15:0]  settle_words,
    input  logic [15:0]  cal_words,
    input  logic [35:0]  levels,
    input  logic [48:0]  dac_code,
    input  logic [48:0]  trip_code,
    input  logic [31:0]  errors,
    input  logic [31:0]  symbols,
    input  logic [255:0] track_status
);

    // ADDRESSES
    localparam logic [5:0] CONTROL      = 6'h00;
    localparam logic [5:0] DWELL        = 6'h01;
    localparam logic [5:0] START_LEVELS = 6'h02;
    localparam logic [5:0] STATUS       = 6'h03;
    localparam logic [5:0] CAL_FAILED   = 6'h04;
    localparam logic [5:0] SETTLE_WORDS = 6'h05;
    localparam logic [5:0] CAL_WORDS    = 6'h06;
    localparam logic [5:0] ERRORS_LOW   = 6'h28;
    localparam logic [5:0] ERRORS_HIGH  = 6'h29;
    localparam logic [5:0] SYMBOLS_LOW  = 6'h2A;
    localparam logic [5:0] SYMBOLS_HIGH = 6'h2B;

    localparam logic [2:0] RUN  = 3'd4;
    localparam logic [2:0] FAIL = 3'd5;

    // WRITES
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start          <= 1'b0;
            clear_counters <= 1'b0;
            mirror_mode    <= 1'b0;
            live_traffic   <= 1'b0;
            skip_cal       <= 1'b0;
            dwell_words    <= 12'd256;
            outer_init     <= 7'd15;
            inner_init     <= 7'd6;
        end else begin
            start          <= 1'b0;
            clear_counters <= 1'b0;

            if (reg_we && reg_addr == CONTROL) begin
                start          <= reg_wdata[0];
                mirror_mode    <= reg_wdata[1];
                live_traffic   <= reg_wdata[2];
                skip_cal       <= reg_wdata[3];
                clear_counters <= reg_wdata[4];
            end
            // A DWELL outside the range that trains is clamped, and reads back clamped.
            if (reg_we && reg_addr == DWELL)
                dwell_words <= reg_wdata > 16'(DWELL_MAX) ? 12'(DWELL_MAX) :
                               reg_wdata < 16'(DWELL_MIN) ? 12'(DWELL_MIN) : reg_wdata[11:0];
            if (reg_we && reg_addr == START_LEVELS) begin
                outer_init <= reg_wdata[6:0];
                inner_init <= reg_wdata[14:8];
            end
        end

    assign trim_write  = reg_we && reg_addr >= 6'h18 && reg_addr <= 6'h1E;
    assign trim_slicer = reg_addr[2:0];
    assign trim_value  = reg_wdata[5:0];

    // READS
    logic [15:0] read_value;
    logic [8:0]  level_read;
    logic [6:0]  dac_read, trip_read;
    logic [5:0]  trim_read;
    logic [15:0] status_read;

    always_comb begin
        read_value = '0;
        case (reg_addr)
            CONTROL:      read_value = {12'd0, skip_cal, live_traffic, mirror_mode, 1'b0};
            DWELL:        read_value = {4'd0, dwell_words};
            START_LEVELS: read_value = {1'b0, inner_init, 1'b0, outer_init};
            STATUS:       read_value = {5'd0, checker_locked, attempts, |cal_failed, track_timeout, cal_timeout,
                                        state == FAIL, state == RUN, state};
            CAL_FAILED:   read_value = {9'd0, cal_failed};
            SETTLE_WORDS: read_value = settle_words;
            CAL_WORDS:    read_value = cal_words;
            ERRORS_LOW:   read_value = errors[15:0];
            ERRORS_HIGH:  read_value = errors[31:16];
            SYMBOLS_LOW:  read_value = symbols[15:0];
            SYMBOLS_HIGH: read_value = symbols[31:16];
            default: begin
                if (reg_addr >= 6'h08 && reg_addr <= 6'h0B)
                    read_value = {7'd0, level_read};
                else if (reg_addr >= 6'h10 && reg_addr <= 6'h16)
                    read_value = {9'd0, dac_read};
                else if (reg_addr >= 6'h18 && reg_addr <= 6'h1E)
                    read_value = {10'd0, trim_read};
                else if (reg_addr >= 6'h20 && reg_addr <= 6'h26)
                    read_value = {9'd0, trip_read};
                else if (reg_addr >= 6'h30)
                    read_value = status_read;
            end
        endcase
    end

    // The field reads select by constant indices, as a shift by a multiple of the field width maps to
    // a barrel shifter.
    always_comb begin
        level_read  = '0;
        dac_read    = '0;
        trim_read   = '0;
        trip_read   = '0;
        status_read = '0;
        for (int k = 0; k < 4; k++)
            if (reg_addr[1:0] == 2'(k))
                level_read = levels[9*k +: 9];
        for (int s = 0; s < 7; s++)
            if (reg_addr[2:0] == 3'(s)) begin
                dac_read  = dac_code[7*s +: 7];
                trim_read = trim_code[6*s +: 6];
                trip_read = trip_code[7*s +: 7];
            end
        for (int w = 0; w < 16; w++)
            if (reg_addr[3:0] == 4'(w))
                status_read = track_status[16*w +: 16];
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reg_rdata <= '0;
        else
            reg_rdata <= read_value;

endmodule
