// Decoder reset test

`timescale 1ns / 1ps

module logic_reset;

    logic        clk;
    logic        rst_n;
    logic [7:0]  code;
    logic [14:0] therm;
    logic [3:0]  bin;

    logic [18:0] unknown;

    thermometer_decoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .therm (therm),
        .bin   (bin)
    );

    // mark every output bit that is not a clean 0 or 1
    task automatic check(input string when);
        logic [18:0] outputs;
        int found;
        outputs = {therm, bin};
        found = 0;
        for (int k = 0; k < 19; k++) begin
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                unknown[k] = 1'b1;
                found++;
            end
        end
        $display("logic_reset: %s, therm %b bin %b, %0d bits unknown", when, therm, bin, found);
    endtask

    initial begin
        unknown = '0;

        // start with every input and register unknown
        clk   = 1'bx;
        rst_n = 1'bx;
        code  = 8'bx;
        #10;
        $display("logic_reset: at power-up, therm %b bin %b", therm, bin);

        // assert reset with the clock and code still unknown
        rst_n = 1'b0;
        #10;
        check("reset held");

        // release reset with the clock held low
        clk = 1'b0;
        #10;
        rst_n = 1'b1;
        #10;
        check("reset released");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
