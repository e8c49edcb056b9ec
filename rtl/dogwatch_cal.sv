// Start-up offset calibration, a binary search of the modulator's trim code.
`timescale 1ns / 1ps

module dogwatch_cal #(
    parameter int COUNT_LENGTH = 65536     // cycles a count, even
) (
    input  logic       clk,
    input  logic       reset_n,            // active low, asserted asynchronously
    input  logic       bitstream,          // BIT from the modulator
    output logic       cal,
    output logic       rst,                // modulator reset
    output logic [5:0] trim,
    output logic       done
);

    localparam int HALF = COUNT_LENGTH / 2;
    localparam int WAIT_CYCLES = 64;
    localparam int RELEASE_CYCLE = 32;
    localparam int CYCLE_WIDTH = $clog2(COUNT_LENGTH > WAIT_CYCLES ? COUNT_LENGTH : WAIT_CYCLES);
    localparam int ONES_WIDTH = $clog2(2 * COUNT_LENGTH + 1);

    if (COUNT_LENGTH < 2 || COUNT_LENGTH % 2 != 0) begin : count_length_check
        $error("dogwatch_cal: COUNT_LENGTH must be even and at least 2");
    end

    typedef enum logic [2:0] {
        WAIT,
        SEARCH,
        LOWER,                             // count at the search's code c
        UPPER,                             // count at c + 1
        FINISHED
    } state_t;

    state_t                  state;
    logic [2:0]              bit_index;
    logic [CYCLE_WIDTH-1:0]  cycles;
    logic [ONES_WIDTH-1:0]   ones;
    logic [ONES_WIDTH-1:0]   ones_next;
    logic                    window_end;
    logic [1:0]              reset_sync;
    logic                    reset_internal_n;

    // RESET SYNCHRONISER
    // reset_n comes from outside the CLK domain, so it clears at once and is released on a
    // falling edge two cycles later.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) reset_sync <= 2'b00;
        else          reset_sync <= {reset_sync[0], 1'b1};

    assign reset_internal_n = reset_sync[1];

    // COUNT
    // Every register moves on CLK falling. BIT settles within 10 ns of CLK rising, so it is
    // sampled some 490 ns after its decision, and a new code reaches the modulator half a
    // cycle before the rising edge that uses it.
    assign ones_next = ones + ONES_WIDTH'(bitstream);
    assign window_end = (cycles == CYCLE_WIDTH'(COUNT_LENGTH - 1));

    // SEARCH
    always_ff @(negedge clk or negedge reset_internal_n) begin
        if (!reset_internal_n) begin
            state <= WAIT;
            bit_index <= 3'd5;
            cycles <= '0;
            ones <= '0;
            trim <= 6'b100000;
            cal <= 1'b1;
            rst <= 1'b1;
            done <= 1'b0;
        end else begin
            case (state)
                // RST is released halfway, so the loop runs from its zero state for 32
                // cycles at the first code before the first count starts.
                WAIT: begin
                    cycles <= cycles + 1'b1;
                    if (cycles == CYCLE_WIDTH'(RELEASE_CYCLE - 1)) rst <= 1'b0;
                    if (cycles == CYCLE_WIDTH'(WAIT_CYCLES - 1)) begin
                        cycles <= '0;
                        state <= SEARCH;
                    end
                end

                // A count above half reads positive, and higher codes move it further up
                SEARCH: begin
                    cycles <= cycles + 1'b1;
                    ones <= ones_next;
                    if (window_end) begin
                        cycles <= '0;
                        ones <= '0;
                        if (ones_next > ONES_WIDTH'(HALF)) trim[bit_index] <= 1'b0;
                        if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 1'b1;
                            trim[bit_index - 1'b1] <= 1'b1;
                        end else if (trim == 6'd63 && ones_next <= ONES_WIDTH'(HALF)) begin
                            state <= FINISHED;         // no count past code 63
                            cal <= 1'b0;
                            done <= 1'b1;
                        end else begin
                            state <= LOWER;
                        end
                    end
                end

                LOWER: begin
                    cycles <= cycles + 1'b1;
                    ones <= ones_next;
                    if (window_end) begin
                        cycles <= '0;
                        trim <= trim + 1'b1;
                        state <= UPPER;
                    end
                end

                // The count rises with the code, so the count at c lies no further from half
                // than the one at c + 1 exactly when the two add up to twice half or more.
                UPPER: begin
                    cycles <= cycles + 1'b1;
                    ones <= ones_next;
                    if (window_end) begin
                        cycles <= '0;
                        if (ones_next >= ONES_WIDTH'(COUNT_LENGTH)) trim <= trim - 1'b1;
                        state <= FINISHED;
                        cal <= 1'b0;
                        done <= 1'b1;
                    end
                end

                default: begin
                    state <= FINISHED;
                    cal <= 1'b0;
                    rst <= 1'b0;
                    done <= 1'b1;
                end
            endcase
        end
    end

endmodule
