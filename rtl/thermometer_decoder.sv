// Thermometer decoder

`timescale 1ns / 1ps

module thermometer_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    output logic [14:0] therm,
    output logic [3:0]  bin
);

    logic [3:0]  upper;
    logic [14:0] therm_next;

    // decode the upper nibble from the pins
    assign upper = code[7:4];

    always_comb begin
        for (int k = 0; k < 15; k++) begin
            therm_next[k] = (upper > k);
        end
    end

    // register all outputs in one stage
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            therm <= '0;
            bin   <= '0;
        end else begin
            therm <= therm_next;
            bin   <= code[3:0];
        end
    end

endmodule
