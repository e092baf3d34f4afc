// Trim calibration
module calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       start,
    output logic       busy,
    output logic       done,
    output logic [5:0] trim
);
    localparam logic [5:0] RESET_CODE = 6'b100000;
    localparam int TRIALS = 6;
    localparam int TRIAL_CYCLES = 8;
    localparam int START_EDGE = 0;
    localparam int SAMPLE_EDGE = 5;
    localparam int DECIDE_EDGE = 6;

    logic       gated_clk;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [5:0] cycle;
    logic       sample;
    logic [2:0] trial;
    logic [2:0] phase;
    logic [2:0] bit_index;
    logic       ends_low;
    logic       ends_high;
    logic       restart;

    // Stop the clock once locked
    // The enable is cleared by rst_n itself, so a new reset restarts the clock.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk),
        .GATE(~done),
        .GCLK(gated_clk)
    );

    // Synchronise reset release
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n   = reset_sync[1];
    assign trial     = cycle[5:3];
    assign phase     = cycle[2:0];
    assign bit_index = 3'(TRIALS - 1) - trial;

    // Spot a search that ends at code 0 or 63
    // The last trial writes bit 0 from the sample, so either end shows before the write.
    assign ends_low  = trial == 3'(TRIALS - 1) && trim[5:1] == 5'b00000 && sample;
    assign ends_high = trial == 3'(TRIALS - 1) && trim[5:1] == 5'b11111 && !sample;

    // Step through six trials of eight cycles
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            cycle   <= '0;
            start   <= 1'b0;
            sample  <= 1'b0;
            restart <= 1'b0;
            trim    <= RESET_CODE;
        end else if (!done) begin
            cycle <= cycle + 6'd1;
            if (phase == 3'(START_EDGE) && trial < 3'(TRIALS))
                start <= 1'b1;
            if (phase == 3'(SAMPLE_EDGE)) begin
                start  <= 1'b0;
                sample <= comp;
            end

            // Clear a bit whose ramp fired early, and try the next one
            if (phase == 3'(DECIDE_EDGE)) begin
                trim[bit_index] <= ~sample;
                if (bit_index != 3'd0)
                    trim[bit_index - 3'd1] <= 1'b1;

                // Search again from the reset code when no threshold was found
                if (ends_low || ends_high) begin
                    trim    <= RESET_CODE;
                    restart <= 1'b1;
                end
            end

            // Restart two cycles after the write, so the code is steady 80 ns before START
            if (restart && cycle == 6'(TRIALS * TRIAL_CYCLES - 1)) begin
                cycle   <= '0;
                restart <= 1'b0;
            end
        end

    // Lock after the last trial's discharge
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            done <= 1'b0;
        else if (reset_n && cycle == 6'(TRIALS * TRIAL_CYCLES))
            done <= 1'b1;

    assign busy = ~done;
endmodule
