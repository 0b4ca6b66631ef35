// Replays a file of 16-bit words into the PRBS7 checker and prints its lock and counters.
module prbs7_tb;

    parameter int CLEAN_WORDS = 2048;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] word = '0;
    logic        clear = 1'b0;
    logic        locked, clean;
    logic [31:0] errors, symbols;

    fuspam_prbs7_check #(.CLEAN_WORDS(CLEAN_WORDS)) dut (.*);

    always #2 clk = ~clk;

    logic [15:0] words [65536];
    string       word_file;
    int          count = 0;
    int          clear_at = -1;
    int          preset_at = -1;          // word at which both counters are loaded
    logic [31:0] preset_symbols, preset_errors;
    int          locked_cycles = 0;
    int          first_lock = -1;
    int          first_clean = -1;

    initial begin
        if (!$value$plusargs("words=%s", word_file)) $fatal(1, "+words=FILE is required");
        if (!$value$plusargs("count=%d", count)) $fatal(1, "+count=N is required");
        void'($value$plusargs("clear_at=%d", clear_at));
        void'($value$plusargs("preset_at=%d", preset_at));
        void'($value$plusargs("preset_symbols=%h", preset_symbols));
        void'($value$plusargs("preset_errors=%h", preset_errors));
        $readmemh(word_file, words, 0, count - 1);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        for (int n = 0; n < count; n++) begin
            @(negedge clk);
            word  = words[n];
            clear = (n == clear_at);
            if (n == preset_at) begin
                dut.symbols = preset_symbols;
                dut.errors  = preset_errors;
            end
            if (locked) begin
                locked_cycles++;
                if (first_lock < 0) first_lock = n;
            end
            if (clean && first_clean < 0) first_clean = n;
        end
        @(negedge clk);

        $display("locked = %0d", locked);
        $display("clean = %0d", clean);
        $display("first_lock = %0d", first_lock);
        $display("first_clean = %0d", first_clean);
        $display("locked_cycles = %0d", locked_cycles);
        $display("errors = %0d", errors);
        $display("symbols = %0d", symbols);
        $finish;
    end

endmodule
