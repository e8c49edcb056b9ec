// Self-checking bench of the calibration logic around the modulator model.
`timescale 1ns / 1ps

module logic_bench;

    localparam int COUNT_LENGTH = 65536;
    localparam int SEARCH_CYCLES = 2 + 64 + 8 * COUNT_LENGTH;
    localparam int HOLD_CYCLES = 16;
    localparam real SWEEP_STEP = 10e-6;

    // MODEL PARAMETERS
    real input_gain = 0.0;
    real offset_cal1 = 0.0;
    bit  offset_cal1_read = 1'b0;
    real fullscale_file = 0.0;
    real trim_charge [64];
    bit  trim_read [64];

    logic clk = 1'b0;
    logic reset_n = 1'b0;
    logic lowrange = 1'b0;
    real  vin = 0.0;
    real  offset = 0.0;
    logic bitstream;
    logic cal, rst, done;
    logic [5:0] trim;

    real fullscale;
    real count_volts;
    int  failures = 0;
    int  searches = 0;
    int  wrapped_steps = 0;
    logic [5:0] trim_seen;

    dogwatch_modulator modulator (
        .clk, .rst, .cal, .lowrange, .trim, .vin, .offset, .bitstream
    );

    dogwatch_cal #(.COUNT_LENGTH(COUNT_LENGTH)) calibration (
        .clk, .reset_n, .bitstream, .cal, .rst, .trim, .done
    );

    always #500 clk = ~clk;

    // WRAPPED COUNTS
    // The code moves on CLK falling, so each code the logic counts at is seen at CLK rising.
    // No step of the search goes straight between codes 0 and 63.
    always @(posedge clk) begin
        if (reset_n && cal && ((trim_seen == 6'd63 && trim == 6'd0)
                               || (trim_seen == 6'd0 && trim == 6'd63)))
            wrapped_steps++;
        trim_seen <= trim;
    end

    // PARAMETER FILE
    task automatic read_parameters(input string path);
        string line, name;
        real value;
        int file, code;

        for (int k = 0; k < 64; k++) trim_read[k] = 1'b0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "logic_bench: cannot open %s", path);
        while ($fgets(line, file) > 0) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "logic_bench: unreadable line in %s: %s", path, line);
            if (name == "input_gain") input_gain = value;
            else if (name == "offset_cal1") begin
                offset_cal1 = value;
                offset_cal1_read = 1'b1;
            end
            else if (name == "fullscale_v") fullscale_file = value;
            else if ($sscanf(name, "trim_code_%d", code) == 1 && code >= 0 && code < 64) begin
                trim_charge[code] = value;
                trim_read[code] = 1'b1;
            end
        end
        $fclose(file);

        for (int k = 0; k < 64; k++)
            if (!trim_read[k]) $fatal(1, "logic_bench: %s gives no trim_code_%0d", path, k);
        if (input_gain <= 0.0) $fatal(1, "logic_bench: %s gives no input_gain", path);
        if (!offset_cal1_read) $fatal(1, "logic_bench: %s gives no offset_cal1", path);
        if (fullscale_file != 0.0 && fullscale_file != fullscale)
            $fatal(1, "logic_bench: %s is for a %.2f V full scale", path, fullscale_file);
    endtask

    // EXHAUSTIVE CODE
    // The input-referred offset that a code adds in CAL, and the code that leaves the least total
    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real trim_offset(int code);
        return (offset_cal1 + trim_charge[code]) * fullscale / input_gain;
    endfunction

    function automatic int nearest_code(real injected);
        int best = 0;
        for (int k = 1; k < 64; k++)
            if (magnitude(injected + trim_offset(k)) < magnitude(injected + trim_offset(best)))
                best = k;
        return best;
    endfunction

    // The lower code of a midpoint within one count of the offset, or -1
    function automatic int midpoint_below(real injected);
        for (int k = 0; k < 63; k++)
            if (magnitude(injected + 0.5 * (trim_offset(k) + trim_offset(k + 1))) <= count_volts)
                return k;
        return -1;
    endfunction

    // ONE SEARCH
    // A required code of -1 asks for the exhaustive nearest code
    task automatic search(input real injected, input int required, input string label);
        int cycles = 0;
        int expected, midpoint;
        logic [5:0] found;
        bit failed = 1'b0;

        searches++;
        offset = injected;
        wrapped_steps = 0;
        reset_n = 1'b0;
        repeat (4) @(posedge clk);
        #200 reset_n = 1'b1;

        while (!done && cycles < SEARCH_CYCLES + 16) begin
            @(posedge clk);
            cycles++;
        end
        if (!done) begin
            $display("FAIL %s offset %.1f uV: no result after %0d cycles", label, injected * 1e6,
                     cycles);
            failures++;
            return;
        end

        found = trim;
        expected = required >= 0 ? required : nearest_code(injected);
        midpoint = required >= 0 ? -1 : midpoint_below(injected);
        $display("%s offset %.1f uV: code %0d, expected %0d, %0d cycles", label, injected * 1e6,
                 found, expected, cycles);
        if (midpoint >= 0 ? (found != 6'(midpoint) && found != 6'(midpoint + 1))
                          : found != 6'(expected)) begin
            $display("FAIL %s offset %.1f uV: code %0d, expected %0d", label, injected * 1e6, found,
                     expected);
            failed = 1'b1;
        end
        if (wrapped_steps != 0) begin
            $display("FAIL %s offset %.1f uV: counted at a wrapped code", label, injected * 1e6);
            failed = 1'b1;
        end
        if (cal || rst) begin
            $display("FAIL %s offset %.1f uV: CAL %b and RST %b at done", label, injected * 1e6,
                     cal, rst);
            failed = 1'b1;
        end

        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            if (!done || cal || rst || trim != found) begin
                $display("FAIL %s offset %.1f uV: outputs moved after done", label, injected * 1e6);
                failed = 1'b1;
                break;
            end
        end
        if (failed) failures++;
    endtask

    // SWEEPS
    initial begin
        string path;
        int lowrange_pin;
        int sweep_points;
        real centre, step;

        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "logic_bench: no +parameters");
        if (!$value$plusargs("lowrange=%d", lowrange_pin)) $fatal(1, "logic_bench: no +lowrange");
        lowrange = (lowrange_pin != 0);
        fullscale = lowrange ? 0.45 : 0.9;
        count_volts = 2.0 * fullscale / COUNT_LENGTH;
        read_parameters(path);

        // Two trim steps about the offset that code 32 cancels, where the first decision is made
        centre = -trim_offset(32);
        step = 0.5 * (trim_offset(33) - trim_offset(31));
        if (step <= 0.0) $fatal(1, "logic_bench: the trim table falls at code 32");
        sweep_points = int'($floor(2.0 * step / SWEEP_STEP + 1e-6));
        for (int k = 0; k <= sweep_points; k++)
            search(centre - step + k * SWEEP_STEP, -1, "sweep");

        // Past both ends of the trim span
        search(-trim_offset(0) + 2.0 * step, 0, "above the span");
        search(-trim_offset(63) - 2.0 * step, 63, "below the span");

        $display("searches = %0d", searches);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
