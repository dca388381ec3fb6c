// Decoder and model logic bench

`timescale 1ns / 1ps

module logic_bench;

    localparam int  RANDOM_CODES = 1200;
    localparam int  RESET_AFTER = 600;
    localparam int  RESET_CYCLES = 8;
    localparam int  SHOWN_FAILURES = 10;
    localparam real TOLERANCE = 1e-6;
    // Trim code 17 shorts the 0.25 and 4 unit segments, leaving 16 + 0.5 + 1 + 2 units.
    localparam real TRIM_UNITS = 19.5;
    localparam real LOW_SUPPLY = 0.9;

    real        vdd = 1.8;
    real        vss = 0.0;
    real        vref = 0.5;
    logic       clk = 1'b0;
    logic       rst_n;
    logic [7:0] code = 8'd0;
    logic [4:0] trim = 5'd17;
    real        outp;
    real        outn;

    int         failures = 0;
    int         codes_checked = 0;
    int         seed = 12345;
    bit         covered [256];
    logic [7:0] sampled_code = 8'd0;
    bit         sampled_reset = 1'b1;
    logic [7:0] held_code = 8'd0;

    nooktrim_idac_model dut (.*);

    always #50 clk = ~clk;

    // stop a bench that runs past its cycle count
    initial begin
        repeat (2000) @(posedge clk);
        $fatal(1, "logic_bench: still running after 2000 clock cycles");
    end

    initial begin
        logic [31:0] random_value;

        $timeformat(-9, 0, " ns", 0);

        // Drive rst_n low at time 0 rather than in its declaration, so that the decoder sees a falling edge.
        rst_n = 1'b0;
        cycle(8'd0, 1'b1);
        $display("logic_bench: parameters of corner %s, sample %s, trim 17, vref %g V", dut.corner, dut.sample, vref);

        // step every code
        $display("logic_bench: stepping codes 0 to 255");
        for (int value = 0; value < 256; value++) cycle(value[7:0], 1'b0);

        // random codes, with reset held in mid-sequence
        $display("logic_bench: %0d random codes from seed %0d", RANDOM_CODES, seed);
        for (int n = 0; n < RANDOM_CODES; n++) begin
            if (n == RESET_AFTER) begin
                $display("logic_bench: rst_n low for %0d cycles while code 255 is driven", RESET_CYCLES);
                repeat (RESET_CYCLES) cycle(8'hff, 1'b1);
            end
            random_value = $urandom(seed);
            cycle(random_value[7:0], 1'b0);
        end

        // check the last random code, then settle at code 200
        cycle(8'd200, 1'b0);
        cycle(8'd200, 1'b0);

        // drop the supply below power-good for one cycle
        $display("logic_bench: vdd at %g V for one cycle", LOW_SUPPLY);
        @(posedge clk);
        #5 vdd = LOW_SUPPLY;
        #94 check_supply_off();
        vdd = 1.8;
        cycle(8'd200, 1'b0);

        // every code must have been seen out of reset
        for (int value = 0; value < 256; value++) begin
            if (!covered[value]) begin
                failures++;
                $display("logic_bench: code %0d was never checked out of reset", value);
            end
        end

        $display("failures = %0d", failures);
        $display("codes_checked = %0d", codes_checked);
        $finish;
    end

    // drive one code a few ns after the rising edge, then check what that edge sampled
    task automatic cycle(input logic [7:0] value, input bit reset);
        bit         in_reset;
        logic [7:0] register_code;

        @(posedge clk);
        in_reset = sampled_reset || reset;
        register_code = in_reset ? 8'd0 : sampled_code;
        #5;
        code = value;
        rst_n = !reset;

        // The latch is closed while clk is high, so the switches still carry the previous code.
        #44 check("1 ns before the falling edge", held_code, 1'b0);

        #50 check("1 ns before the rising edge", register_code, 1'b1);
        if (!in_reset) begin
            codes_checked++;
            covered[register_code] = 1'b1;
        end
        held_code = register_code;
        sampled_code = value;
        sampled_reset = reset;
    endtask

    // compare decoder and outputs with one code
    task automatic check(input string moment, input logic [7:0] expected, input bit with_decoder);
        logic [14:0] expected_therm;
        real         expected_p;
        real         expected_n;
        bit          decoder_bad;
        bit          output_bad;

        for (int k = 0; k < 15; k++) expected_therm[k] = (expected[7:4] > k);
        expected_p = expected_current(expected, 1'b1);
        expected_n = expected_current(expected, 1'b0);
        decoder_bad = with_decoder && (dut.decoder.therm !== expected_therm || dut.decoder.bin !== expected[3:0]);
        output_bad = !close(outp, expected_p) || !close(outn, expected_n);
        if (decoder_bad || output_bad) begin
            failures++;
            if (failures <= SHOWN_FAILURES && with_decoder)
                $display("logic_bench: failure at %t, %s, code %0d: seen therm %b bin %b outp %.6f uA outn %.6f uA, expected therm %b bin %b outp %.6f uA outn %.6f uA",
                         $realtime, moment, expected, dut.decoder.therm, dut.decoder.bin, outp * 1e6, outn * 1e6,
                         expected_therm, expected[3:0], expected_p * 1e6, expected_n * 1e6);
            else if (failures <= SHOWN_FAILURES)
                $display("logic_bench: failure at %t, %s, code %0d: seen outp %.6f uA outn %.6f uA, expected outp %.6f uA outn %.6f uA",
                         $realtime, moment, expected, outp * 1e6, outn * 1e6, expected_p * 1e6, expected_n * 1e6);
        end
    endtask

    task automatic check_supply_off;
        if (outp != 0.0 || outn != 0.0) begin
            failures++;
            if (failures <= SHOWN_FAILURES)
                $display("logic_bench: failure at %t, vdd %g V: seen outp %.6f uA outn %.6f uA, expected 0",
                         $realtime, vdd, outp * 1e6, outn * 1e6);
        end
    endtask

    // current of one side for a code, from the parameters that the model read
    function automatic real expected_current(input logic [7:0] value, input bit on_side);
        real iref;
        real units;
        bit  on;

        iref = vref / (dut.r_unit * TRIM_UNITS
                       * (1.0 + dut.a1 * (dut.temp - 27.0) + dut.a2 * (dut.temp - 27.0) ** 2)) * dut.k_copy;
        expected_current = 0.0;
        for (int k = 0; k < 19; k++) begin
            on = (k < 15) ? (value[7:4] > k) : value[18 - k];
            units = (k < 15) ? 16.0 : 2.0 ** (18 - k);
            if (on == on_side) expected_current += units * iref / 16.0 * (1.0 + dut.mismatch[k]);
        end
    endfunction

    // Hold each current to 1e-6 of itself, and a zero current to 1e-6 of one LSB.
    function automatic bit close(input real seen, input real expected);
        real lsb;
        real scale;
        real difference;

        lsb = expected_current(8'd1, 1'b1);
        scale = (expected < 0.0 ? -expected : expected);
        if (scale < lsb) scale = lsb;
        difference = seen - expected;
        if (difference < 0.0) difference = -difference;
        return difference <= TOLERANCE * scale;
    endfunction

endmodule
