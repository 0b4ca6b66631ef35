// Two captured 16-bit words to one 32-bit word every second cycle, oldest symbol in bits 31:30.
module fuspam_gearbox (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [15:0] word,
    input  logic        enable,

    output logic [31:0] rx_word,
    output logic        rx_valid
);

    logic        second;
    logic [15:0] older;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            second   <= 1'b0;
            older    <= '0;
            rx_word  <= '0;
            rx_valid <= 1'b0;
        end else if (!enable) begin
            second   <= 1'b0;
            rx_valid <= 1'b0;
        end else begin
            second   <= !second;
            rx_valid <= second;
            if (!second)
                older <= word;
            else
                rx_word <= {older, word};
        end

endmodule
