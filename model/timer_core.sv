// Timer core, real-number model
`timescale 1ns / 1ps

module timer_core_model #(
    // tail current, amperes
    parameter real I_FIXED = 7.37e-6,
    parameter real I_BIT5  = 4.06e-6,
    parameter real I_BIT4  = 2.03e-6,
    parameter real I_BIT3  = 1.015e-6,
    parameter real I_BIT2  = 0.508e-6,
    parameter real I_BIT1  = 0.254e-6,
    parameter real I_BIT0  = 0.127e-6,

    // ramp, farads and volts
    parameter real C_EFF   = 5.3e-12,
    parameter real V_START = 0.0,
    parameter real VREF    = 0.7,
    parameter real TAU_RESET = 2.0e-9,

    // comparator, volts and seconds
    // Fitted at two slopes, V_OFFSET also holds the overdrive that the comparator needs, and
    // the delay from the nominal crossing grows as the ramp slows.
    parameter real VTH      = 0.4,
    parameter real V_OFFSET = 0.0,
    parameter real DELAY    = 5.0e-9,

    // bias, seconds
    // Before T_BIAS the tail current is zero, as while the bias lines are still settling after power-up.
    parameter real T_BIAS = 0.0
) (
    input  logic       gate,
    input  logic       start,
    input  logic       busy,
    input  logic [5:0] trim,
    output logic       comp = 1'b0,
    output logic       flag
);
    localparam real NS = 1.0e-9;

    // State at time zero
    // Set it where it is declared, because an initial block would race with the loop below,
    // which reads it at time zero.
    logic    charging;
    logic    was_charging = 1'b0;
    logic    above = 1'b0;
    real     slope = 0.0;
    real     anchor_v = 0.0;
    realtime anchor_t = 0.0;
    realtime wait_ns;
    logic    biased = T_BIAS <= 0.0;

    assign charging = busy ? start : gate;

    // Settle the bias
    initial
        if (!biased) begin
            #(T_BIAS / NS);
            biased = 1'b1;
        end

    function automatic real tail_current(input logic [5:0] code);
        return I_FIXED + I_BIT5 * code[5] + I_BIT4 * code[4] + I_BIT3 * code[3]
                       + I_BIT2 * code[2] + I_BIT1 * code[1] + I_BIT0 * code[0];
    endfunction

    // RAMP since the last anchor: linear slew up to VREF, or exponential reset
    function automatic real ramp_at(input realtime now);
        real elapsed;
        elapsed = (now - anchor_t) * NS;
        if (!was_charging)
            return anchor_v * $exp(-elapsed / TAU_RESET);
        if (anchor_v + slope * elapsed < VREF)
            return anchor_v + slope * elapsed;
        return VREF;
    endfunction

    // Time to the next threshold crossing in ns, or -1 for none
    function automatic realtime crossing_ns();
        real threshold;
        threshold = VTH + V_OFFSET;
        if (charging && !above && threshold < VREF && anchor_v >= threshold)
            return 0.0;
        if (charging && !above && threshold < VREF && slope > 0.0)
            return (threshold - anchor_v) / slope / NS;
        if (!charging && above)
            return (anchor_v > threshold && threshold > 0.0) ? TAU_RESET * $ln(anchor_v / threshold) / NS : 0.0;
        return -1.0;
    endfunction

    // Re-anchor the ramp at every switch or code change, and once the bias has settled
    // The ramp starts from V_START, its straight line's value when the gate rises, which holds both
    // the switch's charge step and its opening delay.
    always begin
        anchor_v = ramp_at($realtime);
        anchor_t = $realtime;
        if (charging && !was_charging)
            anchor_v = anchor_v + V_START;
        was_charging = charging;
        slope        = biased ? tail_current(trim) / C_EFF : 0.0;
        wait_ns      = crossing_ns();

        // Wait for a change or for the threshold crossing
        fork : settle
            @(charging or trim or biased);
            if (wait_ns >= 0.0) begin
                #(wait_ns);
                above = charging;
            end else
                @(charging or trim or biased);
        join_any
        disable settle;
    end

    // Comparator delay, transport
    always @(above) comp <= #(DELAY / NS) above;

    assign flag = comp & ~busy;
endmodule
