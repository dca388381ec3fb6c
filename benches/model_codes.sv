// Model code sweep

`timescale 1ns / 1ps

module model_codes;

    real        vdd = 1.8;
    real        vss = 0.0;
    real        vref = 0.5;
    logic       clk = 1'b0;
    logic       rst_n;
    logic [7:0] code = 8'd0;
    logic [4:0] trim;
    logic       en = 1'b1;
    real        outp;
    real        outn;
    string      text;
    int         trim_code;

    nooktrim_idac_model dut (.*);

    always #50 clk = ~clk;

    // stop a bench that runs past its cycle count
    initial begin
        repeat (300) @(posedge clk);
        $fatal(1, "model_codes: still running after 300 clock cycles");
    end

    initial begin
        // take trim and vref
        if (!$value$plusargs("trim=%s", text) || !dut.is_whole(text))
            $fatal(1, "model_codes: give +trim=<0..31>");
        trim_code = text.atoi();
        if (trim_code > 31) $fatal(1, "model_codes: +trim=%0d is out of 0 to 31", trim_code);
        trim = trim_code[4:0];
        if ($value$plusargs("vref=%s", text)) begin
            if (!dut.is_number(text)) $fatal(1, "model_codes: +vref=%s is not a number", text);
            vref = text.atoreal();
        end
        $display("model_codes: trim %0d, vref %g V, temperature %g C", trim_code, vref, dut.temp);

        // reset, and leave it with code 0 after the first rising edge
        rst_n = 1'b0;
        @(posedge clk);
        #5;
        rst_n = 1'b1;
        code = 8'd0;

        // drive each next code 5 ns after the edge that samples the last, and read that one 1 ns before the next edge
        for (int value = 0; value < 256; value++) begin
            @(posedge clk);
            #5 if (value < 255) code = value[7:0] + 8'd1;
            #94 $display("code_%03d = %.12e", value, outp);
        end
        $display("codes = 256");
        $finish;
    end

endmodule
