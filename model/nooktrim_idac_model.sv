// Nooktrim IDAC real-number model

`timescale 1ns / 1ps

module nooktrim_idac_model (
    input  real        vdd,
    input  real        vss,
    input  real        vref,
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] code,
    input  logic [4:0] trim,
    input  logic       en,
    output real        outp,
    output real        outn
);

    localparam int  SEGMENTS = 19;
    localparam int  FIELDS = 27;
    localparam int  FIRST_MISMATCH = 7;
    localparam real FIXED_UNITS = 16.0;
    localparam real NOMINAL_TEMP = 27.0;
    localparam real POWER_GOOD_V = 1.0;

    // parameters of one corner and sample
    string corner;
    string sample;
    real   r_unit;
    real   k_copy;
    real   a1;
    real   a2;
    real   t_wake_us;
    real   mismatch [SEGMENTS];
    real   temp = NOMINAL_TEMP;

    logic [14:0]         therm;
    logic [3:0]          bin;
    logic [3:0]          binary_segments;
    logic [SEGMENTS-1:0] segment_on;
    logic                powered;
    logic                active;
    logic                en_before = 1'bx;
    logic                waking = 1'b0;
    realtime             rise_time = -1.0;
    realtime             wake_request = -1.0;
    real                 units;
    real                 resistor_drift;
    real                 iref;
    real                 segment_current [SEGMENTS];
    real                 on_current;
    real                 off_current;

    thermometer_decoder decoder (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .therm (therm),
        .bin   (bin)
    );

    // segments 15 to 18 carry bin[3] down to bin[0]
    assign binary_segments = {bin[0], bin[1], bin[2], bin[3]};

    // hold the segment controls while clk is high
    always_latch begin
        if (!clk) segment_on <= {binary_segments, therm};
    end

    // reference current
    assign units          = FIXED_UNITS + open_trim_units(trim);
    assign resistor_drift = 1.0 + a1 * (temp - NOMINAL_TEMP) + a2 * (temp - NOMINAL_TEMP) ** 2;
    assign iref           = vref / (r_unit * units * resistor_drift) * k_copy;

    // segment currents
    always @* begin
        for (int k = 0; k < SEGMENTS; k++)
            segment_current[k] = segment_units(k) * iref / 16.0 * (1.0 + mismatch[k]);
    end

    // An unknown segment control puts its current on neither output, so that a bench sees it as lost current.
    always @* begin
        on_current  = 0.0;
        off_current = 0.0;
        for (int k = 0; k < SEGMENTS; k++) begin
            if (segment_on[k] === 1'b1) on_current  += segment_current[k];
            if (segment_on[k] === 1'b0) off_current += segment_current[k];
        end
    end

    // Start a wake-up at each rise of en after time 0, so that en high from the start needs none. Each rise
    // posts its own time, and a post that arrives after a later rise is stale and leaves the outputs off.
    always @(en) begin
        if (en === 1'b1 && en_before !== 1'b1 && $realtime > 0) begin
            waking = 1'b1;
            rise_time = $realtime;
            wake_request <= #(t_wake_us * 1.0e3) $realtime;
        end
        en_before = en;
    end

    always @(wake_request) begin
        if (wake_request == rise_time) waking = 1'b0;
    end

    // An unknown en gives NaN on both outputs, so that no bench reads a current from a floating enable.
    assign powered = (vdd - vss) >= POWER_GOOD_V;
    assign active  = en === 1'b1 && !waking;
    assign outp    = !powered ? 0.0 : $isunknown(en) ? 0.0 / 0.0 : active ? on_current  : 0.0;
    assign outn    = !powered ? 0.0 : $isunknown(en) ? 0.0 / 0.0 : active ? off_current : 0.0;

    // An unknown trim bit gives NaN units, so that no bench reads a current from a floating trim bus.
    function automatic real open_trim_units(input logic [4:0] bits);
        if ($isunknown(bits)) return 0.0 / 0.0;
        open_trim_units = 0.0;
        for (int b = 0; b < 5; b++)
            if (!bits[b]) open_trim_units += 0.25 * 2 ** b;
    endfunction

    // read the plusargs and the parameter file
    initial begin
        string text;

        if ($value$plusargs("temp=%s", text)) begin
            if (!is_number(text)) $fatal(1, "nooktrim_idac_model: +temp=%s is not a number", text);
            temp = text.atoreal();
        end
        read_parameters();
    end

    task automatic read_parameters;
        string path;
        string expected_corner;
        string line;
        string name;
        string value;
        int    file;
        int    line_number;
        int    field;
        int    tokens;

        if (!$value$plusargs("params=%s", path) || path.len() == 0)
            $fatal(1, "nooktrim_idac_model: no parameter file given, use +params=<path>");
        if (!$value$plusargs("corner=%s", expected_corner) || expected_corner.len() == 0)
            $fatal(1, "nooktrim_idac_model: no +corner=<name> given to check %s against", path);
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "nooktrim_idac_model: cannot open parameter file %s", path);

        line_number = 0;
        field = 0;
        while (field < FIELDS) begin
            if ($fgets(line, file) == 0)
                $fatal(1, "nooktrim_idac_model: %s ends before 'end', at line %0d where '%s' was due",
                       path, line_number, field_name(field));
            line_number++;
            tokens = token_count(line);
            name = token(line, 0);
            if (tokens == 0 || name[0] == "#") continue;

            if (name != field_name(field))
                $fatal(1, "nooktrim_idac_model: %s line %0d: '%s' where '%s' was due",
                       path, line_number, name, field_name(field));
            if (name == "end" && tokens > 1)
                $fatal(1, "nooktrim_idac_model: %s line %0d: extra token after 'end'", path, line_number);
            if (name != "end" && tokens != 2)
                $fatal(1, "nooktrim_idac_model: %s line %0d: '%s' takes one value, found %0d tokens",
                       path, line_number, name, tokens);

            value = token(line, 1);
            if (field == 0) begin
                if (!is_name(value))
                    $fatal(1, "nooktrim_idac_model: %s line %0d: corner '%s' is not a name", path, line_number, value);
                corner = value;
            end else if (field == 1) begin
                if (value != "nominal" && !is_whole(value))
                    $fatal(1, "nooktrim_idac_model: %s line %0d: sample '%s' is neither a whole number nor 'nominal'",
                           path, line_number, value);
                sample = value;
            end else if (field < FIELDS - 1) begin
                if (!is_number(value))
                    $fatal(1, "nooktrim_idac_model: %s line %0d: %s value '%s' is not a number",
                           path, line_number, name, value);
                case (field)
                    2:       r_unit = value.atoreal();
                    3:       k_copy = value.atoreal();
                    4:       a1 = value.atoreal();
                    5:       a2 = value.atoreal();
                    6:       t_wake_us = value.atoreal();
                    default: mismatch[field - FIRST_MISMATCH] = value.atoreal();
                endcase
                if (field == 6 && !(t_wake_us > 0.0))
                    $fatal(1, "nooktrim_idac_model: %s line %0d: t_wake_us %s is not positive", path, line_number, value);
            end
            field++;
        end

        // allow only comments after end
        while ($fgets(line, file) != 0) begin
            line_number++;
            name = token(line, 0);
            if (name.len() > 0 && name[0] != "#")
                $fatal(1, "nooktrim_idac_model: %s line %0d: text after 'end'", path, line_number);
        end
        $fclose(file);

        if (r_unit <= 0.0)
            $fatal(1, "nooktrim_idac_model: %s: r_unit %g is not positive", path, r_unit);
        if (corner != expected_corner)
            $fatal(1, "nooktrim_idac_model: %s is for corner '%s', but +corner=%s", path, corner, expected_corner);
        $display("nooktrim_idac_model: read %s, corner %s, sample %s, wake-up %g us", path, corner, sample, t_wake_us);
    endtask

    // units of each segment
    function automatic real segment_units(input int k);
        return (k < 15) ? 16.0 : 2.0 ** (18 - k);
    endfunction

    // name of each field in file order
    function automatic string field_name(input int field);
        case (field)
            0:          return "corner";
            1:          return "sample";
            2:          return "r_unit";
            3:          return "k_copy";
            4:          return "a1";
            5:          return "a2";
            6:          return "t_wake_us";
            FIELDS - 1: return "end";
            default:    return $sformatf("e%0d", field - FIRST_MISMATCH);
        endcase
    endfunction

    // Split a line on blanks, named by their character codes, since Icarus reads "\r" as a plain r.
    function automatic bit is_blank(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd13 || character == 8'd10;
    endfunction

    function automatic int token_count(input string line);
        token_count = 0;
        for (int i = 0; i < line.len(); i++)
            if (!is_blank(line[i]) && (i == 0 || is_blank(line[i - 1]))) token_count++;
    endfunction

    function automatic string token(input string line, input int index);
        int start;
        int found;

        found = -1;
        start = 0;
        for (int i = 0; i <= line.len(); i++) begin
            if (i < line.len() && !is_blank(line[i])) begin
                if (i == 0 || is_blank(line[i - 1])) begin
                    found++;
                    start = i;
                end
            end else if (i > 0 && !is_blank(line[i - 1]) && found == index) begin
                return line.substr(start, i - 1);
            end
        end
        return "";
    endfunction

    // check the form of a value
    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_whole(input string text);
        if (text.len() == 0) return 0;
        for (int i = 0; i < text.len(); i++)
            if (!is_digit(text[i])) return 0;
        return 1;
    endfunction

    function automatic bit is_name(input string text);
        if (text.len() == 0) return 0;
        for (int i = 0; i < text.len(); i++)
            if (!(is_digit(text[i]) || text[i] == "_" || (text[i] >= "a" && text[i] <= "z")
                  || (text[i] >= "A" && text[i] <= "Z"))) return 0;
        return 1;
    endfunction

    // Accept only a finite decimal as Python writes it, since atoreal reads a leading number and drops the rest.
    function automatic bit is_number(input string text);
        int  i;
        int  digits;
        int  exponent_digits;

        i = 0;
        digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && is_digit(text[i])) begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            exponent_digits = 0;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                exponent_digits++;
            end
            if (exponent_digits == 0) return 0;
        end
        return i == text.len();
    endfunction

endmodule
