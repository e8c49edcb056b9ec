// Testbench that runs the modulator model from RST with a DC or sine input.
`timescale 1ns / 1ps

module model_run;

    // SETTINGS
    int cycles = 293;
    int reset_cycles = 4;
    int lowrange_pin = 0;
    int cal_pin = 0;
    int trim_code = 32;
    real level = 0.0;              // DC input over full scale
    real amplitude = 0.0;          // sine amplitude over full scale
    real frequency_hz = 600.0;
    real offset_v = 0.0;
    string record = "model_bits.txt";

    logic clk, rst;
    logic cal, lowrange;
    logic [5:0] trim;
    real vin = 0.0;
    real offset = 0.0;
    logic bitstream;

    dogwatch_modulator dut (.clk, .rst, .cal, .lowrange, .trim, .vin, .offset, .bitstream);

    initial begin
        clk = 1'b0;
        rst = 1'b1;
        forever #500 clk = ~clk;
    end

    // RUN
    // The input for cycle n is set at its start, and the bit of cycle n is read 250 ns into
    // cycle n + 1, as in the transistor benches. Each line holds the bit and both states.
    initial begin
        int file;
        real fullscale;

        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("reset_cycles=%d", reset_cycles));
        void'($value$plusargs("lowrange=%d", lowrange_pin));
        void'($value$plusargs("cal=%d", cal_pin));
        void'($value$plusargs("trim=%d", trim_code));
        void'($value$plusargs("level=%f", level));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency_hz=%f", frequency_hz));
        void'($value$plusargs("offset_v=%f", offset_v));
        void'($value$plusargs("record=%s", record));
        if (trim_code < 0 || trim_code > 63) $fatal(1, "model_run: trim code %0d", trim_code);

        lowrange = (lowrange_pin != 0);
        cal = (cal_pin != 0);
        trim = trim_code[5:0];
        offset = offset_v;
        fullscale = lowrange ? 0.45 : 0.9;
        file = $fopen(record, "w");
        if (file == 0) $fatal(1, "model_run: cannot write %s", record);

        repeat (reset_cycles) @(negedge clk);
        for (int n = 0; n < cycles; n++) begin
            vin = fullscale * (level + amplitude * $sin(6.283185307179586 * frequency_hz * 1e-6 * n));
            rst = 1'b0;
            @(posedge clk);
            #250;
            $fdisplay(file, "%0d %.9e %.9e", bitstream, dut.x1, dut.x2);
            @(negedge clk);
        end
        $fclose(file);
        $finish;
    end

endmodule
