// Calibration logic testbench
`timescale 1ns / 1ps

// Model parameters of the case under test, for example #(.C_EFF(5.6e-12))
`ifndef CASE_PARAMS
`define CASE_PARAMS
`endif

// Off comparator parameters of the case under test, for example #(.C_OFF(0.4e-12))
`ifndef OFF_CASE_PARAMS
`define OFF_CASE_PARAMS
`endif

module calibration_tb;
    localparam real PERIOD_NS = 40.0;
    localparam real TIMEOUT_NS = 200.0;
    localparam logic [5:0] RESET_CODE = 6'b100000;
    localparam logic [5:0] LAST_CODE = 6'b111111;
    localparam int SYNC_CYCLES = 2;
    localparam int TRIALS = 6;
    localparam int TRIAL_CYCLES = 8;
    localparam int OFF_SAMPLE_EDGE = 1;
    localparam int SAMPLE_EDGE = 5;
    localparam int DECIDE_EDGE = 6;
    localparam int SEARCH_CYCLES = TRIALS * TRIAL_CYCLES;
    localparam int LOCK_EDGE = SYNC_CYCLES + SEARCH_CYCLES + 1;
    localparam int REPEAT_LOCK_EDGE = SYNC_CYCLES + 2 * SEARCH_CYCLES + 1;
    localparam int LOCK_LIMIT = 70;
    localparam int WATCHED_SEARCHES = 3;
    localparam int LEAST_REPEATS = 2;
    localparam int WAIT_CYCLES = SYNC_CYCLES + WATCHED_SEARCHES * SEARCH_CYCLES + 1;
    localparam int HOLD_CYCLES = 40;
    localparam int RESET_CYCLES = 2;
    localparam int INTERRUPT_EDGE = SYNC_CYCLES + 2 * TRIAL_CYCLES + 4;
    localparam real GATE_HIGH_NS = 300.0;
    localparam real GATE_LOW_NS = 100.0;
    localparam real REFERENCE_WINDOW_NS = 2000.0;
    localparam real OFF_SAMPLE_NS = OFF_SAMPLE_EDGE * PERIOD_NS;

    // GATE pulses with short low intervals while calibrating, stopped five edges before the lock is due
    localparam real CHATTER_HIGH_NS = 60.0;
    localparam real CHATTER_LOW_NS = 20.0;
    localparam int CHATTER_STOP_EDGES = 5;

    // GATE low across CAL_DONE and rising 20 ns after it, then low intervals just either side of the
    // off comparator's time at the locked code
    localparam real FIRST_RISE_NS = 20.0;
    localparam real OFF_MARGIN_NS = 1.0;
    localparam real OFF_SETTLE_NS = 1.0;
    localparam int OFF_INTERVALS = 3;

    // A code whose timeout lies this close to 200 ns, or whose off time this close to 40 ns, makes the
    // expected answer depend on event order
    localparam real REFERENCE_MARGIN_NS = 0.05;

    logic       clk = 1'b0;
    logic       rst_n;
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

    timer_core_model `CASE_PARAMS core (
        .gate (gate),
        .start(start),
        .busy (busy),
        .trim (trim),
        .comp (comp),
        .flag (flag)
    );

    off_comparator_stand_in `OFF_CASE_PARAMS off_core (
        .gate    (gate),
        .start   (start),
        .busy    (busy),
        .off_trim(off_trim),
        .offcomp (offcomp)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // Failed checks, each counted once a phase
    string failed[$];

    function automatic void fail(input string phase, input string check, input string detail);
        string key;
        key = {phase, ": ", check};
        foreach (failed[index])
            if (failed[index] == key) return;
        failed.push_back(key);
        $display("FAIL %s: %s", key, detail);
    endfunction

    // Time a stuck GATE at every code, and a START at every off code, each through a model of its own
    logic    reference_gate = 1'b0;
    realtime reference_rise;
    realtime reference_ns[64];
    logic    reference_fired[64];
    int      reference_code;
    realtime off_reference_ns[64];
    logic    off_reference_fired[64];
    int      off_reference_code;

    for (genvar code = 0; code < 64; code++) begin : reference
        localparam logic [5:0] CODE = code;
        logic fired;
        logic off_fired;
        logic flag;

        timer_core_model `CASE_PARAMS core (
            .gate (reference_gate),
            .start(1'b0),
            .busy (1'b0),
            .trim (CODE),
            .comp (fired),
            .flag (flag)
        );

        off_comparator_stand_in `OFF_CASE_PARAMS off_core (
            .gate    (1'b0),
            .start   (reference_gate),
            .busy    (1'b1),
            .off_trim(CODE),
            .offcomp (off_fired)
        );

        // Time the references with the bias settled
        // The references run first, while the logic is held in reset, so a case's late bias must not reach them.
        defparam core.T_BIAS = 0.0;
        defparam off_core.T_BIAS = 0.0;

        initial begin
            reference_fired[code] = 1'b0;
            off_reference_fired[code] = 1'b0;
        end

        always @(posedge fired)
            if (reference_gate && !reference_fired[code]) begin
                reference_fired[code] = 1'b1;
                reference_ns[code]    = $realtime - reference_rise;
            end

        always @(posedge off_fired)
            if (reference_gate && !off_reference_fired[code]) begin
                off_reference_fired[code] = 1'b1;
                off_reference_ns[code]    = $realtime - reference_rise;
            end
    end

    // Keep the largest code that has not fired by the sample, and the smallest distance of any code's time from it
    task automatic find_boundary(input logic off_ramp, input realtime sample_ns, output int code, output realtime closest);
        realtime time_ns;
        logic    fired;

        code = 0;
        closest = REFERENCE_WINDOW_NS;
        for (int index = 0; index < 64; index++) begin
            fired = off_ramp ? off_reference_fired[index] : reference_fired[index];
            time_ns = off_ramp ? off_reference_ns[index] : reference_ns[index];
            if (!fired || time_ns >= sample_ns)
                code = index;
            if (fired && $abs(time_ns - sample_ns) < closest)
                closest = $abs(time_ns - sample_ns);
        end
    endtask

    task automatic find_reference_codes;
        realtime closest;
        string   timeout;

        reference_rise = $realtime;
        reference_gate = 1'b1;
        #(REFERENCE_WINDOW_NS);
        reference_gate = 1'b0;

        // Main ramp, sampled at 200 ns
        find_boundary(1'b0, TIMEOUT_NS, reference_code, closest);
        timeout = "never";
        if (reference_fired[reference_code])
            timeout = $sformatf("%.3f ns", reference_ns[reference_code]);
        $display("reference code %0d, timeout %s", reference_code, timeout);
        if (closest < REFERENCE_MARGIN_NS)
            fail("reference", "margin", $sformatf("a timeout lies %.3f ns from 200 ns", closest));

        // Off ramp, sampled at 40 ns
        find_boundary(1'b1, OFF_SAMPLE_NS, off_reference_code, closest);
        timeout = "never";
        if (off_reference_fired[off_reference_code])
            timeout = $sformatf("%.3f ns", off_reference_ns[off_reference_code]);
        $display("off reference code %0d, off time %s", off_reference_code, timeout);
        if (closest < REFERENCE_MARGIN_NS)
            fail("off reference", "margin", $sformatf("an off time lies %.3f ns from %.0f ns", closest, OFF_SAMPLE_NS));
    endtask

    // Count gated clock edges while locked
    logic counting = 1'b0;
    int   gated_edges;

    always @(posedge dut.gated_clk)
        if (counting) gated_edges++;

    // Note when CAL_DONE rises and GATE last fell
    realtime done_rise;
    realtime gate_fall = 0.0;

    always @(posedge done) done_rise = $realtime;
    always @(negedge gate) gate_fall = $realtime;

    // Pulse GATE while asked to, and leave it low after a whole pulse
    logic chatter = 1'b0;
    logic chattering = 1'b0;

    always begin
        wait (chatter);
        chattering = 1'b1;
        while (chatter) begin
            gate = 1'b1;
            #(CHATTER_HIGH_NS);
            gate = 1'b0;
            #(CHATTER_LOW_NS);
        end
        chattering = 1'b0;
    end

    // Assert RST_N at a falling clock edge and hold it
    task automatic apply_reset(input string phase);
        rst_n = 1'b0;
        for (int cycle = 1; cycle <= RESET_CYCLES; cycle++) begin
            #1;
            if (start !== 1'b0 || busy !== 1'b1 || done !== 1'b0 || trim !== RESET_CODE || off_trim !== RESET_CODE)
                fail(phase, "reset_state", $sformatf("cycle %0d of reset: start %b, busy %b, done %b, trim %b, off_trim %b",
                                                     cycle, start, busy, done, trim, off_trim));
            if (off_short !== 1'b0)
                fail(phase, "off_short_busy", $sformatf("cycle %0d of reset: off_short %b", cycle, off_short));
            @(negedge clk);
        end
        rst_n = 1'b1;
    endtask

    // A reference at either end of its range has no threshold to lock on
    function automatic logic thresholds_in_range();
        return reference_code != 0 && reference_code != LAST_CODE
               && off_reference_code != 0 && off_reference_code != LAST_CODE;
    endfunction

    // Edge of the lock after a number of repeated searches
    function automatic int lock_due(input int repeats);
        return (repeats == 0) ? LOCK_EDGE : REPEAT_LOCK_EDGE + (repeats - 1) * SEARCH_CYCLES;
    endfunction

    // Follow the searches edge by edge after the release
    task automatic follow_search(input string phase, input int stop_edge, output logic locked);
        logic [5:0] expected;
        logic [5:0] off_expected;
        logic       comp_at_edge;
        logic       comp_sampled;
        logic       offcomp_at_edge;
        logic       offcomp_sampled;
        int         offset;
        int         search;
        int         ended;
        int         repeats;
        int         trial;
        int         step;
        int         bit_index;
        int         lock_edge;

        expected = RESET_CODE;
        off_expected = RESET_CODE;
        comp_sampled = 1'bx;
        offcomp_sampled = 1'bx;
        locked = 1'b0;
        lock_edge = 0;
        ended = 0;
        repeats = 0;
        for (int edge_number = 1; edge_number <= WAIT_CYCLES && !locked; edge_number++) begin
            chatter = edge_number < lock_due(repeats) - CHATTER_STOP_EDGES;
            @(posedge clk);
            comp_at_edge = comp;
            offcomp_at_edge = offcomp;
            @(negedge clk);

            if (busy !== ~done || (busy !== 1'b0 && busy !== 1'b1))
                fail(phase, "busy", $sformatf("edge %0d: busy %b with done %b", edge_number, busy, done));
            if (done === 1'b1) begin
                locked = 1'b1;
                lock_edge = edge_number;
            end else if (done !== 1'b0)
                fail(phase, "lock", $sformatf("edge %0d: done %b", edge_number, done));
            if (off_short !== 1'b0)
                fail(phase, "off_short_busy", $sformatf("edge %0d: off_short %b with busy %b", edge_number, off_short, busy));

            // Check the reset synchronisation
            if (edge_number <= SYNC_CYCLES) begin
                if (start !== 1'b0 || trim !== RESET_CODE || off_trim !== RESET_CODE || done !== 1'b0)
                    fail(phase, "reset_sync", $sformatf("edge %0d after release: start %b, done %b, trim %b, off_trim %b",
                                                        edge_number, start, done, trim, off_trim));
            end else if (edge_number == SYNC_CYCLES + 1 && start !== 1'b1)
                fail(phase, "reset_sync", $sformatf("edge %0d after release: start %b, expected the first START",
                                                    edge_number, start));

            // Check each trial of each search
            if (edge_number > SYNC_CYCLES && edge_number < lock_due(repeats)) begin
                offset = edge_number - SYNC_CYCLES - 1;
                search = offset / SEARCH_CYCLES + 1;
                trial = offset / TRIAL_CYCLES % TRIALS;
                step = offset % TRIAL_CYCLES;
                bit_index = TRIALS - 1 - trial;

                if (start !== (step < SAMPLE_EDGE))
                    fail(phase, "start_window", $sformatf("search %0d trial %0d edge %0d: start %b",
                                                          search, trial, step, start));

                if (step == 0 && (trim[bit_index] !== 1'b1 || (trim & ((6'd1 << bit_index) - 6'd1)) !== 6'd0))
                    fail(phase, "trial_order", $sformatf("search %0d trial %0d edge 0: trim %b, expected bit %0d under trial",
                                                         search, trial, trim, bit_index));
                if (step == 0 && (off_trim[bit_index] !== 1'b1 || (off_trim & ((6'd1 << bit_index) - 6'd1)) !== 6'd0))
                    fail(phase, "off_trial_order", $sformatf("search %0d trial %0d edge 0: off_trim %b, expected bit %0d under trial",
                                                             search, trial, off_trim, bit_index));

                if (step == OFF_SAMPLE_EDGE)
                    offcomp_sampled = offcomp_at_edge;
                if (step == SAMPLE_EDGE)
                    comp_sampled = comp_at_edge;

                if (step == DECIDE_EDGE) begin
                    expected[bit_index] = ~comp_sampled;
                    off_expected[bit_index] = ~offcomp_sampled;
                    if (bit_index > 0) begin
                        expected[bit_index - 1] = 1'b1;
                        off_expected[bit_index - 1] = 1'b1;
                    end

                    // Expect the reset code in both places when either code ends at 0 or 63
                    if (bit_index == 0) begin
                        ended++;
                        $display("%s: search %0d ended at code %0d and off code %0d", phase, ended, expected, off_expected);
                        if (expected == 6'd0 || expected == LAST_CODE || off_expected == 6'd0 || off_expected == LAST_CODE) begin
                            expected = RESET_CODE;
                            off_expected = RESET_CODE;
                            repeats++;
                        end
                    end

                    if (trim !== expected)
                        fail(phase, "trim_write", $sformatf("search %0d trial %0d edge 6: trim %b with comp %b at edge 5, expected %b",
                                                            search, trial, trim, comp_sampled, expected));
                    if (off_trim !== off_expected)
                        fail(phase, "off_trim_write", $sformatf("search %0d trial %0d edge 6: off_trim %b with offcomp %b at edge 1, expected %b",
                                                                search, trial, off_trim, offcomp_sampled, off_expected));
                    expected = trim;
                    off_expected = off_trim;
                end else begin
                    if (trim !== expected)
                        fail(phase, "trial_code", $sformatf("search %0d trial %0d edge %0d: trim %b, expected %b",
                                                            search, trial, step, trim, expected));
                    if (off_trim !== off_expected)
                        fail(phase, "off_trial_code", $sformatf("search %0d trial %0d edge %0d: off_trim %b, expected %b",
                                                                search, trial, step, off_trim, off_expected));
                end
            end

            if (stop_edge != 0 && edge_number == stop_edge)
                return;
        end
        chatter = 1'b0;
        wait (!chattering);

        // Check the lock, or its absence through the repeats
        if (!locked) begin
            if (thresholds_in_range()) begin
                fail(phase, "lock", $sformatf("no lock by edge %0d", WAIT_CYCLES));
                fail(phase, "lock_limit", $sformatf("no lock by edge %0d", WAIT_CYCLES));
                fail(phase, "final_code", "no lock");
            end else if (repeats < LEAST_REPEATS)
                fail(phase, "repeat", $sformatf("%0d searches repeated by edge %0d", repeats, WAIT_CYCLES));
            $display("%s: no lock", phase);
            return;
        end
        if (!thresholds_in_range())
            fail(phase, "lock", $sformatf("done rose at edge %0d with reference codes %0d and %0d",
                                          lock_edge, reference_code, off_reference_code));
        else if (lock_edge != lock_due(repeats))
            fail(phase, "lock", $sformatf("done rose at edge %0d, expected at edge %0d with %0d searches repeated",
                                          lock_edge, lock_due(repeats), repeats));

        // Count the lock limit from the start of the search that locked
        // A search that ended at either end calibrated nothing, so the limit restarts with the repeat.
        if (lock_edge - repeats * SEARCH_CYCLES > LOCK_LIMIT)
            fail(phase, "lock_limit", $sformatf("done rose at edge %0d after %0d repeated searches", lock_edge, repeats));
        if (start !== 1'b0)
            fail(phase, "start_window", $sformatf("start %b at lock", start));
        if (trim !== reference_code)
            fail(phase, "final_code", $sformatf("trim %0d (%b), reference code %0d", trim, trim, reference_code));
        if (off_trim !== off_reference_code)
            fail(phase, "off_final_code", $sformatf("off_trim %0d (%b), off reference code %0d",
                                                    off_trim, off_trim, off_reference_code));
        $display("%s: locked at edge %0d on code %0d and off code %0d in search %0d", phase, lock_edge, trim, off_trim, ended);
    endtask

    // Pulse GATE after the lock and check OFF_SHORT at each rise
    // The first rise ends a low interval that spans CAL_DONE, so OFF_SHORT must stay low. Then short and long
    // low intervals alternate, ending on a short one, so that OFF_SHORT is high when the next reset comes.
    task automatic pulse_off_intervals(input string phase);
        logic [5:0] code;
        realtime    threshold;
        realtime    low_ns;
        logic       held;
        logic       spanned;
        logic       short;

        code = off_trim;
        spanned = gate === 1'b0 && gate_fall < done_rise;
        if (!spanned)
            fail(phase, "off_short_first", $sformatf("GATE fell %.1f ns after CAL_DONE, so no low interval spanned it",
                                                     gate_fall - done_rise));
        if ($realtime - done_rise < FIRST_RISE_NS)
            #(FIRST_RISE_NS - ($realtime - done_rise));
        gate = 1'b1;
        #(OFF_SETTLE_NS);
        if (spanned && off_short !== 1'b0)
            fail(phase, "off_short_first", $sformatf("off_short %b at the first GATE rise after the lock, %.1f ns after CAL_DONE",
                                                     off_short, $realtime - OFF_SETTLE_NS - done_rise));
        held = off_short;
        if (!off_reference_fired[code]) begin
            fail(phase, "off_short", $sformatf("the off comparator never fires at code %0d", code));
            return;
        end
        threshold = off_reference_ns[code];

        for (int interval = 0; interval < OFF_INTERVALS; interval++) begin
            #(GATE_HIGH_NS - OFF_SETTLE_NS);
            if (off_short !== held)
                fail(phase, "off_short_hold", $sformatf("off_short %b before GATE fell, %b after it rose", off_short, held));
            short = interval % 2 == 0;
            low_ns = short ? threshold - OFF_MARGIN_NS : threshold + OFF_MARGIN_NS;
            gate = 1'b0;
            #(low_ns);
            if (off_short !== held)
                fail(phase, "off_short_hold", $sformatf("off_short %b before GATE rose, %b after its last rise", off_short, held));
            gate = 1'b1;
            #(OFF_SETTLE_NS);
            if (off_short !== short)
                fail(phase, short ? "off_short_set" : "off_short_clear",
                     $sformatf("off_short %b after a low interval of %.3f ns at off code %0d, whose off time is %.3f ns",
                               off_short, low_ns, code, threshold));
            held = off_short;
        end
    endtask

    // Hold the lock while GATE pulses move COMP and OFFCOMP
    // Without both thresholds, BUSY must instead stay high, so FLAG and OFF_SHORT stay masked.
    task automatic follow_lock(input string phase, input logic locked);
        logic [5:0] code;
        logic [5:0] off_code;

        if (!locked && thresholds_in_range()) begin
            fail(phase, "hold", "no lock");
            fail(phase, "clock_gated", "no lock");
            return;
        end
        code = trim;
        off_code = off_trim;
        gated_edges = 0;
        counting = 1'b1;
        fork
            if (locked)
                pulse_off_intervals(phase);
            else
                repeat (int'(HOLD_CYCLES * PERIOD_NS / (GATE_HIGH_NS + GATE_LOW_NS))) begin
                    gate = 1'b1;
                    #(GATE_HIGH_NS);
                    gate = 1'b0;
                    #(GATE_LOW_NS);
                end
            for (int cycle = 1; cycle <= HOLD_CYCLES; cycle++) begin
                @(negedge clk);
                if (locked && (trim !== code || off_trim !== off_code || done !== 1'b1 || busy !== 1'b0 || start !== 1'b0))
                    fail(phase, "hold", $sformatf("cycle %0d after lock: trim %b, off_trim %b, done %b, busy %b, start %b",
                                                  cycle, trim, off_trim, done, busy, start));
                if (!locked && (done !== 1'b0 || busy !== 1'b1 || flag !== 1'b0 || off_short !== 1'b0))
                    fail(phase, "masked", $sformatf("cycle %0d after the watched searches: done %b, busy %b, flag %b, off_short %b",
                                                    cycle, done, busy, flag, off_short));
            end
        join
        counting = 1'b0;
        if (locked && gated_edges != 0)
            fail(phase, "clock_gated", $sformatf("%0d gated clock edges in %0d cycles after lock", gated_edges, HOLD_CYCLES));
    endtask

    initial begin
        logic locked;

        // Hold reset from power-up while the references run
        #(PERIOD_NS / 4);
        rst_n = 1'b0;
        find_reference_codes();
        @(negedge clk);
        apply_reset("power-up");
        follow_search("power-up", INTERRUPT_EDGE, locked);

        // Reset again in the third trial, with START high
        apply_reset("reset mid-search");
        follow_search("reset mid-search", 0, locked);
        follow_lock("reset mid-search", locked);

        // Reset again once locked, or after the watched searches
        @(negedge clk);
        apply_reset("reset once locked");
        follow_search("reset once locked", 0, locked);
        follow_lock("reset once locked", locked);

        $display("checks failed %0d", failed.size());
        $display("end of bench");
        $finish(0);
    end
endmodule
