// Counts words through the gearbox and prints every 32-bit word it hands out.
module gearbox_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] word = '0;
    logic        enable = 1'b0;
    logic [31:0] rx_word;
    logic        rx_valid;

    fuspam_gearbox dut (.*);

    always #2 clk = ~clk;

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        for (int n = 0; n < 24; n++) begin
            @(negedge clk);
            word   = 16'(16'hA000 + n);
            enable = n >= 5 && n != 15;
            if (rx_valid) $display("rx_word %0d = %08x", n, rx_word);
        end
        $finish;
    end

endmodule
