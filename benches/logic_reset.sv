// Reset test of the calibration logic with BIT at X, 0 and 1.
`timescale 1ns / 1ps

module logic_reset;

    localparam int RESET_CYCLES = 4;
    localparam int RUN_CYCLES = 300;       // the short instance finishes its search in 196

    logic clk = 1'b0;
    logic reset_n = 1'bx;
    logic bitstream = 1'bx;
    logic sampling = 1'b0;
    int unknown_outputs = 0;
    int samples = 0;

    logic       cal, rst, done;
    logic [5:0] trim;
    logic       short_cal, short_rst, short_done;
    logic [5:0] short_trim;

    dogwatch_cal dut (
        .clk, .reset_n, .bitstream, .cal, .rst, .trim, .done
    );

    dogwatch_cal #(.COUNT_LENGTH(16)) short_dut (
        .clk, .reset_n, .bitstream,
        .cal(short_cal), .rst(short_rst), .trim(short_trim), .done(short_done)
    );

    always #500 clk = ~clk;

    // UNKNOWN OUTPUTS
    // Outputs move on CLK falling, so they are read on CLK rising.
    always @(posedge clk) begin
        if (sampling) begin
            logic [17:0] outputs;
            outputs = {cal, rst, trim, done, short_cal, short_rst, short_trim, short_done};
            for (int i = 0; i < $bits(outputs); i++)
                if ($isunknown(outputs[i])) unknown_outputs++;
            samples++;
        end
    end

    // RESET PASSES
    // The first pass starts from power-up with every register unknown. Each later pass
    // resets the logic in the middle of its search. Reset is released 200 ns after CLK
    // rising, away from both edges.
    task automatic reset_pass(input logic level);
        bitstream = level;
        @(posedge clk);
        #100 reset_n = 1'b0;
        #1 sampling = 1'b1;
        repeat (RESET_CYCLES) @(posedge clk);
        #200 reset_n = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk);
    endtask

    initial begin
        #10 reset_n = 1'b0;
        reset_pass(1'bx);
        reset_pass(1'b0);
        reset_pass(1'b1);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
