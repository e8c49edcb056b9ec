// Calibration logic behind one input and one output vector, for ngspice's d_cosim.
module dogwatch_cal_cosim (
    input  logic [2:0]  inputs,     // reset_n, CLK, BIT
    output logic [18:0] outputs     // CAL, RST, done, TRIM[5:0], window toggle, window count
);

    localparam int COUNT_LENGTH = 256;

    logic       cal, rst, done;
    logic [5:0] trim;
    logic       window_toggle;
    logic [8:0] window_count;

    dogwatch_cal #(.COUNT_LENGTH(COUNT_LENGTH)) calibration (
        .clk(inputs[1]), .reset_n(inputs[2]), .bitstream(inputs[0]),
        .cal, .rst, .trim, .done);

    // WINDOW COUNTS
    // The count of each finished window is held and the toggle flips, on the falling edge
    // that ends the window, so the bench can compare it with BIT in the waveform.
    always_ff @(negedge inputs[1] or negedge inputs[2])
        if (!inputs[2]) begin
            window_toggle <= 1'b0;
            window_count <= '0;
        end else if (calibration.window_end && !done) begin
            window_toggle <= !window_toggle;
            window_count <= calibration.ones_next[8:0];
        end

    assign outputs = {cal, rst, done, trim, window_toggle, window_count};

endmodule
