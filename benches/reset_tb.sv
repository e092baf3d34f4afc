// Reset test of the synthesised logic
`timescale 1ns / 1ps

module reset_tb;
    localparam real PERIOD_NS = 40.0;
    localparam int UNKNOWN_CYCLES = 3;
    localparam int RESET_CYCLES = 2;
    localparam int SYNC_CYCLES = 2;
    localparam int WAIT_CYCLES = 100;
    localparam int HOLD_CYCLES = 20;
    localparam int OUTPUTS = 16;

    // GATE pulses after the lock, with a short and then a long low interval
    localparam real GATE_DELAY_NS = 30.0;
    localparam real GATE_HIGH_NS = 100.0;
    localparam real SHORT_LOW_NS = 20.0;
    localparam real LONG_LOW_NS = 80.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       gate = 1'b0;
    logic       comp;
    logic       offcomp;
    logic       flag;
    logic       start;
    logic       busy;
    logic       done;
    logic [5:0] trim;
    logic [5:0] off_trim;
    logic       off_short;
    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] unknown = '0;
    logic       comp_unknown = 1'b0;
    logic       offcomp_unknown = 1'b0;

    calibration dut (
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

    timer_core_model core (
        .gate (gate),
        .start(start),
        .busy (busy),
        .trim (trim),
        .comp (comp),
        .flag (flag)
    );

    off_comparator_stand_in off_core (
        .gate    (gate),
        .start   (start),
        .busy    (busy),
        .off_trim(off_trim),
        .offcomp (offcomp)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    assign outputs = {off_short, off_trim, start, busy, done, trim};

    function automatic string output_name(input int index);
        if (index == 15) return "off_short";
        if (index >= 9) return $sformatf("off_trim[%0d]", index - 9);
        if (index == 8) return "start";
        if (index == 7) return "busy";
        if (index == 6) return "done";
        return $sformatf("trim[%0d]", index);
    endfunction

    // Note each output bit the first time it is x or z
    task automatic check_outputs(input string moment);
        for (int index = 0; index < OUTPUTS; index++)
            if (!unknown[index] && outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknown[index] = 1'b1;
                $display("unknown %s %s: %b", output_name(index), moment, outputs[index]);
            end
        if (!comp_unknown && comp !== 1'b0 && comp !== 1'b1) begin
            comp_unknown = 1'b1;
            $display("unknown comp %s: %b", moment, comp);
        end
        if (!offcomp_unknown && offcomp !== 1'b0 && offcomp !== 1'b1) begin
            offcomp_unknown = 1'b1;
            $display("unknown offcomp %s: %b", moment, offcomp);
        end
    endtask

    initial begin
        int lock_edge;

        // Run the clock with every register unknown
        repeat (UNKNOWN_CYCLES) @(negedge clk);

        // Reset, release, then check every cycle through the search
        rst_n = 1'b0;
        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;
        repeat (SYNC_CYCLES) @(negedge clk);
        lock_edge = 0;
        for (int edge_number = SYNC_CYCLES + 1; edge_number <= WAIT_CYCLES && lock_edge == 0; edge_number++) begin
            check_outputs($sformatf("after edge %0d", edge_number - 1));
            @(negedge clk);
            if (done === 1'b1)
                lock_edge = edge_number;
        end

        // Check the outputs while locked, with GATE pulses clocking OFF_SHORT
        if (lock_edge == 0)
            $display("no lock by edge %0d", WAIT_CYCLES);
        else begin
            $display("locked at edge %0d on code %0d and off code %0d", lock_edge, trim, off_trim);
            fork
                begin
                    #(GATE_DELAY_NS) gate = 1'b1;
                    #(GATE_HIGH_NS) gate = 1'b0;
                    #(SHORT_LOW_NS) gate = 1'b1;
                    #(GATE_HIGH_NS) gate = 1'b0;
                    #(LONG_LOW_NS) gate = 1'b1;
                    #(GATE_HIGH_NS) gate = 1'b0;
                end
                for (int cycle = 0; cycle <= HOLD_CYCLES; cycle++) begin
                    check_outputs($sformatf("%0d cycles after lock", cycle));
                    @(negedge clk);
                end
            join
        end

        $display("outputs unknown %0d", $countones(unknown));
        $display("end of bench");
        $finish(0);
    end
endmodule
