// Self-synchronising PRBS7 (x^7 + x^6 + 1) checker on the received Gray pairs, sixteen bits a cycle.
module fuspam_prbs7_check #(
    parameter int LOCK_BITS   = 64,       // error-free bits before lock
    parameter int LOSS_CYCLES = 4,        // consecutive errored cycles that drop lock
    parameter int CLEAN_WORDS = 2048
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [15:0] word,
    input  logic        clear,

    output logic        locked,
    output logic        clean,            // locked with no error over the last CLEAN_WORDS words
    output logic [31:0] errors,           // symbol errors since the first lock, saturating
    output logic [31:0] symbols           // symbols since the first lock, saturating
);

    localparam int CLEAN_CYCLES = 2 * CLEAN_WORDS;

    // The Gray pair of a symbol is its two PRBS bits, MSB first, so word[15] is the oldest bit.
    // Index 0 of the history and of the extended sequence is the oldest bit.
    logic [6:0]  history;                 // last seven received bits
    logic [6:0]  generator;               // last seven expected bits while locked
    logic [22:0] received, expected;
    logic [15:0] search_miss, locked_miss;
    logic [7:0]  symbol_error;
    logic [3:0]  error_count;

    function automatic logic [22:0] extend(input logic [6:0] seed);
        logic [22:0] sequence_bits;
        sequence_bits[6:0] = seed;
        for (int n = 7; n < 23; n++)
            sequence_bits[n] = sequence_bits[n-6] ^ sequence_bits[n-7];
        return sequence_bits;
    endfunction

    assign expected = extend(generator);

    always_comb begin
        received[6:0] = history;
        for (int n = 0; n < 16; n++)
            received[7+n] = word[15-n];
        for (int n = 7; n < 23; n++) begin
            search_miss[n-7] = received[n] != (received[n-6] ^ received[n-7]);
            locked_miss[n-7] = received[n] != expected[n];
        end
        error_count = '0;
        for (int i = 0; i < 8; i++) begin
            symbol_error[i] = locked_miss[2*i] | locked_miss[2*i+1];
            error_count = error_count + 4'(symbol_error[i]);
        end
    end

    // LOCK
    // Lock is refused on an all-zero history, which satisfies the recurrence. A word of zeros drops lock at once:
    // PRBS7 never holds more than six zero bits in a row, and a whole word of them takes at least five
    // neighbouring-level errors among its eight symbols, so it is a dead line rather than data with errors.
    logic [7:0]  good_bits;
    logic [2:0]  errored_cycles;
    logic [12:0] clean_cycles;
    logic        dead;

    assign dead = word == 16'd0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history        <= '0;
            generator      <= '0;
            locked         <= 1'b0;
            good_bits      <= '0;
            errored_cycles <= '0;
            clean_cycles   <= '0;
        end else begin
            history   <= received[22:16];
            generator <= expected[22:16];

            // Conditions are written so that an unknown word takes the branch that drops lock.
            if (!locked) begin
                clean_cycles <= '0;
                if (search_miss == 16'd0 && received[22:16] != 7'd0) begin
                    if (good_bits >= 8'(LOCK_BITS - 16)) begin
                        locked    <= 1'b1;
                        generator <= received[22:16];
                        good_bits <= '0;
                    end else begin
                        good_bits <= good_bits + 8'd16;
                    end
                end else begin
                    good_bits <= '0;
                end
                errored_cycles <= '0;
            end else begin
                if (error_count == 4'd0) begin
                    errored_cycles <= '0;
                    if (clean_cycles != 13'(CLEAN_CYCLES))
                        clean_cycles <= clean_cycles + 1'b1;
                end else begin
                    clean_cycles <= '0;
                    if (!dead && errored_cycles != 3'(LOSS_CYCLES - 1)) begin
                        errored_cycles <= errored_cycles + 1'b1;
                    end else begin
                        locked         <= 1'b0;
                        errored_cycles <= '0;
                    end
                end
            end
        end

    assign clean = locked && clean_cycles == 13'(CLEAN_CYCLES);

    // COUNTERS
    // Counting starts at the first lock after a reset or clear and then never stops. A symbol that the checker
    // could not compare, in a dead word or out of lock, counts as an error, so ERRORS keeps rising on a dead or
    // broken line and ERRORS over SYMBOLS never understates the error rate.
    // The errors found in a cycle are registered before they are added, and each counter adds in 16-bit halves,
    // the upper half one cycle after the carry, to keep every adder short at 250 MHz.
    logic        counting;
    logic [3:0]  errors_new;
    logic [16:0] errors_low, symbols_low;
    logic        errors_carry, symbols_carry, errors_full, symbols_full;

    assign errors_low  = {1'b0, errors[15:0]} + 17'(errors_new);
    assign symbols_low = {1'b0, symbols[15:0]} + 17'd8;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            counting      <= 1'b0;
            errors_new    <= '0;
            errors        <= '0;
            symbols       <= '0;
            errors_carry  <= 1'b0;
            symbols_carry <= 1'b0;
            errors_full   <= 1'b0;
            symbols_full  <= 1'b0;
        end else if (clear) begin
            counting      <= 1'b0;
            errors_new    <= '0;
            errors        <= '0;
            symbols       <= '0;
            errors_carry  <= 1'b0;
            symbols_carry <= 1'b0;
            errors_full   <= 1'b0;
            symbols_full  <= 1'b0;
        end else begin
            counting <= counting || locked;
            if (locked && !dead)
                errors_new <= error_count;
            else if (counting || locked)
                errors_new <= 4'd8;
            else
                errors_new <= 4'd0;

            if (!symbols_full) begin
                symbols_carry <= counting && symbols_low[16];
                if (counting)
                    symbols[15:0] <= symbols_low[15:0];
                if (symbols_carry && symbols[31:16] == 16'hFFFF) begin
                    symbols      <= '1;
                    symbols_full <= 1'b1;
                end else if (symbols_carry) begin
                    symbols[31:16] <= symbols[31:16] + 1'b1;
                end
            end

            if (!errors_full) begin
                errors_carry <= errors_low[16];
                errors[15:0] <= errors_low[15:0];
                if (errors_carry && errors[31:16] == 16'hFFFF) begin
                    errors      <= '1;
                    errors_full <= 1'b1;
                end else if (errors_carry) begin
                    errors[31:16] <= errors[31:16] + 1'b1;
                end
            end
        end

endmodule
