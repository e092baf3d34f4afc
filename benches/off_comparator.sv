// Off comparator stand-in
`timescale 1ns / 1ps

module off_comparator_stand_in #(
    // off ramp, amperes, farads and volts
    parameter real I_FIXED = 3.75e-6,
    parameter real I_STEP  = 39.7e-9,
    parameter real C_OFF   = 0.412e-12,
    parameter real VTH     = 0.4,

    // comparator, seconds
    parameter real DELAY       = 8.3e-9,
    parameter real RESET_DELAY = 3.0e-9,

    // bias, seconds
    // Before T_BIAS the off ramp does not move, so a ramp started earlier fires only after it.
    parameter real T_BIAS = 0.0
) (
    input  logic       gate,
    input  logic       start,
    input  logic       busy,
    input  logic [5:0] off_trim,
    output logic       offcomp = 1'b0
);
    localparam real NS = 1.0e-9;

    logic    charging;
    realtime due;

    // The off switch takes START while calibrating, else inverted GATE
    assign charging = busy ? start : ~gate;

    // Time from the start of a ramp to OFFCOMP rising, shorter at a higher code
    function automatic real fire_ns(input logic [5:0] code);
        return (C_OFF * VTH / (I_FIXED + I_STEP * code) + DELAY) / NS;
    endfunction

    // Fire once the ramp has run its time at the code it started with, unless it is reset first
    always begin
        @(posedge charging);
        due = ($realtime > T_BIAS / NS ? $realtime : T_BIAS / NS) + fire_ns(off_trim);
        fork : ramp
            #(due - $realtime) offcomp = 1'b1;
            @(negedge charging);
        join_any
        disable ramp;
    end

    // Drop OFFCOMP after each reset, transport
    always @(negedge charging) offcomp <= #(RESET_DELAY / NS) 1'b0;
endmodule
