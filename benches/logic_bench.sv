// Decoder and model logic bench

`timescale 1ns / 1ps

module logic_bench;

    localparam int  RANDOM_CODES = 1200;
    localparam int  RESET_AFTER = 600;
    localparam int  RESET_CYCLES = 8;
    localparam int  POWER_DOWN_AFTER = 900;
    localparam int  EN_LOW_CYCLES = 10;
    localparam int  CYCLE_LIMIT = 2000;
    localparam real PERIOD = 100.0;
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
    logic       en = 1'b1;
    real        outp;
    real        outn;

    int         failures = 0;
    int         codes_checked = 0;
    int         en_checks = 0;
    int         wake_ends_checked = 0;
    int         seed = 12345;
    bit         covered [256];
    logic [7:0] sampled_code = 8'd0;
    bit         sampled_reset = 1'b1;
    logic [7:0] held_code = 8'd0;
    string      text;
    real        wake_ns = 0.0;
    int         wake_cycles = 0;
    realtime    last_rise = -1.0e12;

    nooktrim_idac_model dut (.*);

    always #50 clk = ~clk;

    // stop a bench that runs past its cycle count
    initial begin
        #1;
        repeat (CYCLE_LIMIT + 2 * wake_cycles) @(posedge clk);
        $fatal(1, "logic_bench: still running after %0d clock cycles", CYCLE_LIMIT + 2 * wake_cycles);
    end

    // Time each rise of en after time 0, and check both ends of the wake-up that it starts.
    always @(en) begin
        if (en === 1'b1 && $realtime > 0) begin
            last_rise = $realtime;
            fork
                check_wake_end(last_rise);
            join_none
        end
    end

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // take the wake-up time of the parameter file
        if (!$value$plusargs("t_wake_us=%s", text) || !dut.is_number(text) || !(text.atoreal() > 0.0))
            $fatal(1, "logic_bench: give +t_wake_us=<us>, the parameter file's positive wake-up time");
        wake_ns = text.atoreal() * 1.0e3;
        wake_cycles = int'(wake_ns / PERIOD) + 2;

        // Drive rst_n low at time 0 rather than in its declaration, so that the decoder sees a falling edge.
        rst_n = 1'b0;
        cycle(8'd0, 1'b1, 1'b1);
        $display("logic_bench: parameters of corner %s, sample %s, trim 17, vref %g V, wake-up %g us",
                 dut.corner, dut.sample, vref, wake_ns * 1.0e-3);
        if (dut.t_wake_us * 1.0e3 != wake_ns) begin
            failures++;
            $display("logic_bench: failure, the model read t_wake_us %g, the file holds %g", dut.t_wake_us,
                     wake_ns * 1.0e-3);
        end

        // step every code
        $display("logic_bench: stepping codes 0 to 255");
        for (int value = 0; value < 256; value++) cycle(value[7:0], 1'b0, 1'b1);

        // random codes, with reset and then en dropped in mid-sequence
        $display("logic_bench: %0d random codes from seed %0d", RANDOM_CODES, seed);
        for (int n = 0; n < RANDOM_CODES; n++) begin
            if (n == RESET_AFTER) begin
                $display("logic_bench: rst_n low for %0d cycles while code 255 is driven", RESET_CYCLES);
                repeat (RESET_CYCLES) cycle(8'hff, 1'b1, 1'b1);
            end
            if (n == POWER_DOWN_AFTER) power_down();
            random_cycle(1'b1);
        end

        // check the last random code, then settle at code 200
        cycle(8'd200, 1'b0, 1'b1);
        cycle(8'd200, 1'b0, 1'b1);

        // drop the supply below power-good for one cycle
        $display("logic_bench: vdd at %g V for one cycle", LOW_SUPPLY);
        @(posedge clk);
        #5 vdd = LOW_SUPPLY;
        #94 check_supply_off();
        vdd = 1.8;
        cycle(8'd200, 1'b0, 1'b1);

        // every code must have been seen out of reset
        for (int value = 0; value < 256; value++) begin
            if (!covered[value]) begin
                failures++;
                $display("logic_bench: code %0d was never checked out of reset", value);
            end
        end

        if (wake_ends_checked == 0) begin
            failures++;
            $display("logic_bench: failure, no wake-up ran to its end with en high");
        end

        $display("failures = %0d", failures);
        $display("codes_checked = %0d", codes_checked);
        $display("en_checks = %0d", en_checks);
        $finish;
    end

    // Drop en while random codes run on, raise it, drop it again halfway through the wake-up, and raise it
    // for good, so that the second rise must restart the wake-up.
    task automatic power_down;
        $display("logic_bench: en low for %0d cycles, high for %0d, low for %0d, then high through the %g us wake-up",
                 EN_LOW_CYCLES, wake_cycles / 2, EN_LOW_CYCLES, wake_ns * 1.0e-3);
        repeat (EN_LOW_CYCLES) random_cycle(1'b0);
        repeat (wake_cycles / 2) random_cycle(1'b1);
        repeat (EN_LOW_CYCLES) random_cycle(1'b0);
        repeat (wake_cycles) random_cycle(1'b1);
    endtask

    task automatic random_cycle(input bit enable);
        logic [31:0] random_value;

        random_value = $urandom(seed);
        cycle(random_value[7:0], 1'b0, enable);
    endtask

    // drive one code a few ns after the rising edge, then check what that edge sampled
    task automatic cycle(input logic [7:0] value, input bit reset, input bit enable);
        bit         in_reset;
        bit         quiet;
        logic [7:0] register_code;

        @(posedge clk);
        in_reset = sampled_reset || reset;
        register_code = in_reset ? 8'd0 : sampled_code;
        #5;
        code = value;
        rst_n = !reset;
        en = enable;

        // The latch is closed while clk is high, so the switches still carry the previous code.
        #44 check("1 ns before the falling edge", held_code, 1'b0);

        #50 quiet = powered_down();
        check("1 ns before the rising edge", register_code, 1'b1);
        if (!in_reset && !quiet) begin
            codes_checked++;
            covered[register_code] = 1'b1;
        end
        held_code = register_code;
        sampled_code = value;
        sampled_reset = reset;
    endtask

    // Compare decoder and outputs with one code, or with zero outputs while en is low or waking.
    task automatic check(input string moment, input logic [7:0] expected, input bit with_decoder);
        logic [14:0] expected_therm;
        real         expected_p;
        real         expected_n;
        bit          decoder_bad;
        bit          output_bad;

        for (int k = 0; k < 15; k++) expected_therm[k] = (expected[7:4] > k);
        expected_p = expected_current(expected, 1'b1);
        expected_n = expected_current(expected, 1'b0);
        if (powered_down()) begin
            en_checks++;
            moment = {moment, ", en low or waking"};
            expected_p = 0.0;
            expected_n = 0.0;
        end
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

    // check the outputs 1 ns either side of the wake-up's end, unless a later rise restarted it
    task automatic check_wake_end(input realtime rise);
        real total;

        #(wake_ns - 1.0);
        if (rise != last_rise) return;
        en_checks++;
        if (!close(outp, 0.0) || !close(outn, 0.0)) begin
            failures++;
            if (failures <= SHOWN_FAILURES)
                $display("logic_bench: failure at %t, 1 ns before the wake-up ends: seen outp %.6f uA outn %.6f uA, expected 0",
                         $realtime, outp * 1e6, outn * 1e6);
        end

        #2.0;
        if (rise != last_rise || en !== 1'b1) return;
        en_checks++;
        wake_ends_checked++;
        total = expected_current(8'd255, 1'b1);
        if (!close(outp + outn, total)) begin
            failures++;
            if (failures <= SHOWN_FAILURES)
                $display("logic_bench: failure at %t, 1 ns after the wake-up ends: seen outp + outn %.6f uA, expected %.6f uA",
                         $realtime, (outp + outn) * 1e6, total * 1e6);
        end
    endtask

    // At the very instant the wake-up ends the model still shows zero, since it ends in the nonblocking region.
    function automatic bit powered_down;
        return en !== 1'b1 || $realtime <= last_rise + wake_ns;
    endfunction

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
