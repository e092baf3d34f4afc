// Model calibration and stuck-gate timeouts
`timescale 1ns / 1ps

// Model parameters from the fit, for example #(.C_EFF(5.45e-12))
`ifndef CASE_PARAMS
`define CASE_PARAMS
`endif

module model_timeout #(
    parameter real CLOCK_NS = 40.0
);
    localparam int LOCK_WINDOW_CYCLES = 200;
    localparam real STEADY_NS = 300.0;
    localparam real FLAG_WINDOW_NS = 2000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       gate = 1'b0;
    logic       forcing = 1'b0;
    logic [5:0] forced = '0;
    logic       start, busy, done, comp, flag, offcomp, off_short;
    logic [5:0] trim, code, off_trim;
    int         cycles = 0;
    realtime    rise;

    calibration logic_block (
        .clk      (clk),
        .rst_n    (rst_n),
        .comp     (comp),
        .gate     (gate),
        .offcomp  (offcomp),
        .start    (start),
        .busy     (busy),
        .done     (done),
        .trim     (trim),
        .off_trim (off_trim),
        .off_short(off_short)
    );

    timer_core_model `CASE_PARAMS core (
        .gate (gate),
        .start(start),
        .busy (busy),
        .trim (code),
        .comp (comp),
        .flag (flag)
    );

    // Give the off search a boundary inside its range, so that it does not hold off the lock
    off_comparator_stand_in off_core (
        .gate    (gate),
        .start   (start),
        .busy    (busy),
        .off_trim(off_trim),
        .offcomp (offcomp)
    );

    assign code = forcing ? forced : trim;

    // Run the reference clock
    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Count clock edges from reset release up to the one that locks
    always @(posedge clk)
        if (rst_n && !done)
            cycles <= cycles + 1;

    // Hold GATE high at one code and time FLAG
    task automatic time_stuck_gate(input logic [5:0] value, input string label);
        forced  = value;
        forcing = 1'b1;
        #(STEADY_NS);
        gate = 1'b1;
        rise = $realtime;
        fork : watch
            @(posedge flag) $display("timeout %s = %.4f", label, $realtime - rise);
            #(FLAG_WINDOW_NS) $display("timeout %s = none", label);
        join_any
        disable watch;
        gate = 1'b0;
        #(STEADY_NS);
    endtask

    initial begin
        logic [5:0] locked;

        // Release reset between clock edges
        #(2.5 * CLOCK_NS) rst_n = 1'b1;

        fork : lock
            wait (done === 1'b1);
            #(LOCK_WINDOW_CYCLES * CLOCK_NS);
        join_any
        disable lock;
        if (done !== 1'b1) begin
            $display("code_model = none");
            $display("lock_cycles = none");
            $finish;
        end
        locked = trim;
        $display("code_model = %0d", locked);
        $display("lock_cycles = %0d", cycles);

        // Time a stuck gate once BUSY is low
        time_stuck_gate(6'd0, "0");
        time_stuck_gate(6'd32, "32");
        time_stuck_gate(6'd63, "63");
        time_stuck_gate(locked, "calibrated");
        $finish;
    end
endmodule
