// Every output of fuspam_ctrl must be known after reset while every other input is unknown.
module reset_test;

    localparam int RESET_CYCLES = 4;
    localparam int CHECK_CYCLES = 64;     // after release

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic [15:0] word_in = 'x;
    logic [3:0]  err_in = 'x;
    logic [5:0]  reg_addr = 'x;
    logic [15:0] reg_wdata = 'x;
    logic        reg_we = 1'bx;

    logic [48:0] dac_code;
    logic [41:0] trim_code;
    logic        cal;
    logic [31:0] rx_word;
    logic        rx_valid;
    logic [15:0] reg_rdata;
    logic        trained, fail;

    fuspam_ctrl dut (.*);

    always #2 clk = ~clk;

    // OUTPUT BITS
    localparam int WIDTH = 49 + 42 + 1 + 32 + 1 + 16 + 1 + 1;

    logic [WIDTH-1:0] outputs, ever_unknown;
    assign outputs = {dac_code, trim_code, cal, rx_word, rx_valid, reg_rdata, trained, fail};

    task automatic check();
        for (int n = 0; n < WIDTH; n++)
            if (outputs[n] !== 1'b0 && outputs[n] !== 1'b1) ever_unknown[n] = 1'b1;
    endtask

    task automatic report_port(input string name, input int low, input int width);
        int count;
        count = 0;
        for (int n = low; n < low + width; n++)
            if (ever_unknown[n]) count++;
        if (count != 0) $display("unknown %s: %0d of %0d bits", name, count, width);
    endtask

    function automatic int total_unknown();
        int count;
        count = 0;
        for (int n = 0; n < WIDTH; n++)
            if (ever_unknown[n]) count++;
        return count;
    endfunction

    // RELEASE
    // The internal reset must fall with rst_n and rise only on a rising edge of clk, two edges after rst_n rises,
    // so that no flop leaves reset between edges. rst_n is released halfway between two rising edges.
    logic     releasing = 1'b0;
    int       release_edges = -1;     // rising edges of clk up to the one that releases reset_n, 0 between edges
    int       edges_since_release = 0;
    realtime  last_rise;
    logic     assert_seen = 1'b0;

    always @(posedge clk) begin
        last_rise = $realtime;
        if (releasing) edges_since_release++;
    end

    always @(posedge dut.reset_n)
        if (releasing && release_edges < 0)
            release_edges = $realtime == last_rise ? edges_since_release : 0;

    // RUN
    initial begin
        ever_unknown = '0;

        repeat (3) @(negedge clk);
        rst_n = 1'b0;
        #1 assert_seen = dut.reset_n === 1'b0;
        @(negedge clk);
        for (int c = 0; c < RESET_CYCLES; c++) begin
            @(negedge clk);
            check();
        end

        rst_n = 1'b1;
        releasing = 1'b1;
        for (int c = 0; c < CHECK_CYCLES; c++) begin
            @(posedge clk);
            #1 check();
            @(negedge clk);
            check();
        end

        report_port("fail", 0, 1);
        report_port("trained", 1, 1);
        report_port("reg_rdata", 2, 16);
        report_port("rx_valid", 18, 1);
        report_port("rx_word", 19, 32);
        report_port("cal", 51, 1);
        report_port("trim_code", 52, 42);
        report_port("dac_code", 94, 49);
        $display("checked_cycles = %0d", CHECK_CYCLES);
        $display("assert_without_clock = %0d", assert_seen);
        $display("release_edges = %0d", release_edges);
        $display("unknown_outputs = %0d", total_unknown());
        $finish;
    end

endmodule
