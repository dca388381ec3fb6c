// Decoder with one bit left out of reset

`timescale 1ns / 1ps

module thermometer_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    output logic [14:0] therm,
    output logic [3:0]  bin
);

    // leave bin[3] out of reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            therm    <= '0;
            bin[2:0] <= '0;
        end else begin
            therm    <= '0;
            bin[2:0] <= code[2:0];
        end
    end

    always_ff @(posedge clk) begin
        bin[3] <= code[3];
    end

endmodule
