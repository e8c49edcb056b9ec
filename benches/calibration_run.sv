// Testbench that runs the start-up search around the modulator model, then counts at every code.
`timescale 1ns / 1ps

module calibration_run;

    localparam int COUNT_LENGTH = 65536;
    localparam int SETTLE_CYCLES = 16;

    logic       clk, reset_n;
    logic       cal, rst, done;
    logic [5:0] trim;
    logic       bitstream;
    logic       lowrange;
    logic       searching;
    logic [5:0] code;
    real        vin, offset;

    dogwatch_cal #(.COUNT_LENGTH(COUNT_LENGTH)) calibration (
        .clk, .reset_n, .bitstream, .cal, .rst, .trim, .done);

    // The search drives the model; the exhaustive counts then hold CAL and step the code.
    dogwatch_modulator modulator (
        .clk, .rst(searching ? rst : 1'b0), .cal(searching ? cal : 1'b1), .lowrange,
        .trim(searching ? trim : code), .vin, .offset, .bitstream);

    initial begin
        clk = 1'b0;
        forever #500 clk = ~clk;
    end

    // RUN
    initial begin
        int lowrange_pin, exhaustive, ones;
        real offset_v;

        lowrange_pin = 0;
        exhaustive = 1;
        offset_v = 0.0;
        void'($value$plusargs("lowrange=%d", lowrange_pin));
        void'($value$plusargs("exhaustive=%d", exhaustive));
        void'($value$plusargs("offset_v=%f", offset_v));
        lowrange = (lowrange_pin != 0);
        offset = offset_v;
        vin = 0.0;
        code = 6'd0;
        searching = 1'b1;
        reset_n = 1'b0;

        repeat (3) @(negedge clk);
        reset_n = 1'b1;
        wait (done);
        @(negedge clk);
        $display("search_code = %0d", trim);

        if (exhaustive != 0) begin
            searching = 1'b0;
            for (int k = 0; k < 64; k++) begin
                code = 6'(k);
                repeat (SETTLE_CYCLES) @(negedge clk);
                ones = 0;
                repeat (COUNT_LENGTH) begin
                    @(negedge clk);
                    ones += int'(bitstream);
                end
                $display("count_code_%0d = %0d", k, ones);
            end
        end
        $finish;
    end

endmodule
