// Trim calibration
module calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic       gate,
    input  logic       offcomp,
    output logic       start,
    output logic       busy,
    output logic       done,
    output logic [5:0] trim,
    output logic [5:0] off_trim,
    output logic       off_short
);
    localparam logic [5:0] RESET_CODE = 6'b100000;
    localparam int TRIALS = 6;
    localparam int TRIAL_CYCLES = 8;
    localparam int START_EDGE = 0;
    localparam int OFF_SAMPLE_EDGE = 1;
    localparam int SAMPLE_EDGE = 5;
    localparam int DECIDE_EDGE = 6;

    logic       gated_clk;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [5:0] cycle;
    logic       sample;
    logic       off_sample;
    logic [2:0] trial;
    logic [2:0] phase;
    logic [2:0] bit_index;
    logic       last_trial;
    logic       ends_low;
    logic       ends_high;
    logic       restart;
    logic       armed;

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

    // Spot a search that ends at code 0 or 63, on either code
    // The last trial writes bit 0 from the sample, so either end shows before the write.
    assign last_trial = trial == 3'(TRIALS - 1);
    assign ends_low   = last_trial && (trim[5:1] == 5'b00000 && sample
                                       || off_trim[5:1] == 5'b00000 && off_sample);
    assign ends_high  = last_trial && (trim[5:1] == 5'b11111 && !sample
                                       || off_trim[5:1] == 5'b11111 && !off_sample);

    // Step through six trials of eight cycles
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            cycle      <= '0;
            start      <= 1'b0;
            sample     <= 1'b0;
            off_sample <= 1'b0;
            restart    <= 1'b0;
            trim       <= RESET_CODE;
            off_trim   <= RESET_CODE;
        end else if (!done) begin
            cycle <= cycle + 6'd1;
            if (phase == 3'(START_EDGE) && trial < 3'(TRIALS))
                start <= 1'b1;
            if (phase == 3'(OFF_SAMPLE_EDGE))
                off_sample <= offcomp;
            if (phase == 3'(SAMPLE_EDGE)) begin
                start  <= 1'b0;
                sample <= comp;
            end

            // Clear a bit whose ramp fired early, and try the next one
            if (phase == 3'(DECIDE_EDGE)) begin
                trim[bit_index]     <= ~sample;
                off_trim[bit_index] <= ~off_sample;
                if (bit_index != 3'd0) begin
                    trim[bit_index - 3'd1]     <= 1'b1;
                    off_trim[bit_index - 3'd1] <= 1'b1;
                end

                // Search again from the reset code when no threshold was found
                if (ends_low || ends_high) begin
                    trim     <= RESET_CODE;
                    off_trim <= RESET_CODE;
                    restart  <= 1'b1;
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

    // Arm the off-time check at the first GATE fall after calibration
    // BUSY clears both GATE flops asynchronously, because GATE may be idle while calibrating and the clock
    // stops once locked, so neither clock can be relied on to clear them. The off ramp is held until BUSY
    // falls, so a low interval that spans CAL_DONE is measured short and must not set OFF_SHORT.
    always_ff @(negedge gate or posedge busy)
        if (busy) armed <= 1'b0;
        else      armed <= 1'b1;

    // Flag a short low interval at each GATE rise
    always_ff @(posedge gate or posedge busy)
        if (busy) off_short <= 1'b0;
        else      off_short <= armed & ~offcomp;
endmodule
