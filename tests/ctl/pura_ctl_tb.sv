// ----------------------------------------------------------------------------
// pura_ctl_tb.sv  Self-checking testbench of the range controller
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pura_ctl_tb;

    // ------------------------------------------------ timing
    localparam realtime PERIOD = 1.0e9 / 32768.0;
    localparam realtime SETTLE = 1000.0;
    localparam realtime GATE   = 50.0;
    localparam realtime PULSE  = 5000.0;
    localparam int      HOLD   = 8192;
    localparam int      BLANK  = 4;
    localparam int      PHASES = 64;

    // ------------------------------------------------ pins
    // The inputs start unknown and are driven at time 0, so EN's fall from X
    // is an edge and the RTL's asynchronous reset acts as the cells' does.
    logic CLK = 1'b0;
    logic EN, AUTO, RANGE, ATT, REL;
    wire  SEL, SEL_LO, RANGE_ACT, RST;

    // SEL is the 60 kOhm select; its complement SEL_LO is checked apart
    pura_ctl dut (.CLK, .EN, .AUTO, .RANGE, .ATT, .REL, .SEL_LO, .SEL_HI(SEL), .RANGE_ACT, .RST);

    // ------------------------------------------------ clock
    // edges is counted in the step that raises CLK, so a process that wakes
    // on the edge already reads the edge's own number.
    int      edges      = 0;
    realtime edge_time  = 0.0;
    bit      clock_held = 1'b0;

    always #(PERIOD / 2)
        if (!clock_held) begin
            CLK = ~CLK;
            if (CLK) begin
                edges++;
                edge_time = $realtime;
            end
        end

    // ------------------------------------------------ failures
    int failures = 0;
    bit armed    = 1'b0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f us, edge %0d: %s", $realtime / 1000.0, edges, what);
    endtask

    // ------------------------------------------------ output monitors
    int      sel_changes = 0;
    int      rst_changes = 0;
    int      sel_edge, rst_rise_edge, rst_fall_edge;
    realtime sel_time, rst_rise_time, rst_fall_time;

    always @(SEL) begin
        sel_changes++;
        sel_edge = edges;
        sel_time = $realtime;
    end

    always @(RST) begin
        rst_changes++;
        if (RST === 1'b1) begin
            rst_rise_edge = edges;
            rst_rise_time = $realtime;
        end else begin
            rst_fall_edge = edges;
            rst_fall_time = $realtime;
        end
    end

    always @(SEL or SEL_LO or RANGE_ACT or RST)
        if (armed && (^{SEL, SEL_LO, RANGE_ACT, RST}) === 1'bx)
            fail($sformatf("unknown output: SEL %b SEL_LO %b RANGE_ACT %b RST %b", SEL, SEL_LO, RANGE_ACT, RST));

    always @(SEL or SEL_LO or EN)
        if (armed) fork
            begin
                #(GATE);
                if (SEL_LO !== (EN & ~SEL))
                    fail($sformatf("SEL_LO %b is not the complement of SEL %b with EN %b", SEL_LO, SEL, EN));
                if (!EN && SEL !== 1'b0) fail($sformatf("SEL %b with EN low", SEL));
            end
        join_none

    always @(SEL or RANGE_ACT)
        if (armed) fork
            begin
                #(GATE);
                if (SEL !== RANGE_ACT) fail($sformatf("RANGE_ACT %b differs from SEL %b", RANGE_ACT, SEL));
            end
        join_none

    // ------------------------------------------------ stimulus and checks
    task automatic wait_edge(input int number);
        while (edges < number) @(posedge CLK);
    endtask

    task automatic after_edge(input int number);
        wait_edge(number);
        #(SETTLE);
    endtask

    // Step 0 of a cycle is its rising edge; CLK is high for steps 0 to 31.
    task automatic to_phase(input int step, output int base);
        @(posedge CLK);
        base = edges;
        #(PERIOD * step / PHASES);
    endtask

    task automatic at_phase(input int edge_number, input int step);
        realtime target;
        wait_edge(edge_number);
        target = edge_time + PERIOD * step / PHASES;
        if (edges != edge_number || target < $realtime)
            fail($sformatf("stimulus for step %0d of cycle %0d came too late", step, edge_number));
        else
            #(target - $realtime);
    endtask

    task automatic pulse_attack;
        ATT = 1'b1;
        #(PULSE);
        ATT = 1'b0;
    endtask

    task automatic pulse_release;
        REL = 1'b1;
        #(PULSE);
        REL = 1'b0;
    endtask

    task automatic expect_outputs(input string what, input logic sel, input logic rst);
        if (SEL !== sel || RST !== rst)
            fail($sformatf("%s: SEL %b RST %b, expected %b %b", what, SEL, RST, sel, rst));
    endtask

    task automatic expect_edge(input string what, input int found, input int low, input int high);
        if (found < low || found > high)
            fail($sformatf("%s at edge %0d, expected %0d to %0d", what, found, low, high));
    endtask

    // A reset lasts exactly BLANK cycles from the edge that raised it.
    task automatic expect_blank(input string what, input int start);
        after_edge(start + BLANK);
        if (rst_rise_edge != start)
            fail($sformatf("%s: RST rose at edge %0d, not %0d", what, rst_rise_edge, start));
        if (RST !== 1'b0 || rst_fall_edge != start + BLANK)
            fail($sformatf("%s: RST fell at edge %0d, expected %0d", what, rst_fall_edge, start + BLANK));
    endtask

    // Manual 60 kOhm, then automatic, with the detector's reset over.
    task automatic enter_high_automatic;
        AUTO  = 1'b0;
        RANGE = 1'b1;
        after_edge(edges + 10);
        AUTO = 1'b1;
        after_edge(edges + 4);
        expect_outputs("automatic 60 kOhm", 1'b1, 1'b0);
    endtask

    // An attack from the automatic 60 kOhm range, at a step past 0, switches at
    // the second edge after it.
    task automatic start_attack(output int switched);
        int base;
        to_phase(10, base);
        pulse_attack();
        switched = base + 2;
    endtask

    task automatic check_attack(input int switched);
        after_edge(switched);
        if (SEL !== 1'b0 || sel_edge != switched)
            fail($sformatf("attack at edge %0d, expected %0d", sel_edge, switched));
    endtask

    task automatic attack(output int switched);
        start_attack(switched);
        check_attack(switched);
    endtask

    // The count from a restart at edge start releases at start + HOLD, not before.
    task automatic expect_release(input string what, input int start);
        after_edge(start + HOLD - 1);
        if (SEL !== 1'b0) fail($sformatf("%s: released before the count's end", what));
        after_edge(start + HOLD);
        if (SEL !== 1'b1 || sel_edge != start + HOLD)
            fail($sformatf("%s: released at edge %0d, expected %0d", what, sel_edge, start + HOLD));
    endtask

    // ATT pulses inside each cycle of a reset that began at start; none may act.
    task automatic masked_attacks(input int start, input int step);
        for (int cycle = 0; cycle < BLANK; cycle++) begin
            at_phase(start + cycle, step);
            pulse_attack();
        end
        after_edge(start + BLANK + 8);
        if (sel_edge != start || SEL !== 1'b1)
            fail($sformatf("ATT at step %0d acted during the detector's reset", step));
    endtask

    task automatic masked_releases(input int start, input int step);
        for (int cycle = 0; cycle < BLANK; cycle++) begin
            at_phase(start + cycle, step);
            pulse_release();
        end
    endtask

    // ------------------------------------------------ reset
    task automatic reset_test;
        EN    = 1'b0;
        AUTO  = 1'b0;
        RANGE = 1'b0;
        ATT   = 1'b0;
        REL   = 1'b0;
        #(100.0);
        armed = 1'b1;
        if ((^{SEL, RANGE_ACT, RST}) === 1'bx)
            fail($sformatf("unknown output in reset: SEL %b RANGE_ACT %b RST %b", SEL, RANGE_ACT, RST));
        expect_outputs("EN low", 1'b0, 1'b1);
        AUTO  = 1'b1;
        RANGE = 1'b1;
        after_edge(edges + 3);
        expect_outputs("EN low, AUTO and RANGE high", 1'b0, 1'b1);
    endtask

    // ------------------------------------------------ power-up and the whole count
    task automatic power_up_count;
        int      base, start;
        realtime rise;
        RANGE = 1'b0;
        to_phase(40, base);
        EN   = 1'b1;
        rise = $realtime;
        #(GATE);
        expect_outputs("EN risen", 1'b0, 1'b1);

        // REL while the detector is reset after EN
        at_phase(base + 1, 20);
        pulse_release();
        at_phase(base + 4, 45);
        pulse_release();

        after_edge(base + 7);
        expect_edge("RST fell after EN", rst_fall_edge, base + 6, base + 6);
        if (rst_fall_time - rise < BLANK * PERIOD) fail("RST shorter than 4 cycles after EN");
        start = rst_fall_edge;

        fork
            expect_release("whole count after EN", start);
            masked_attacks(start + HOLD, 0);
        join
        expect_blank("reset after the release", start + HOLD);
    endtask

    // ------------------------------------------------ attack at every phase
    task automatic attack_phases;
        int      base, low;
        int      changes;
        realtime began;
        for (int step = 0; step < PHASES; step++) begin
            enter_high_automatic();
            to_phase(step, base);
            began   = $realtime;
            changes = sel_changes;
            pulse_attack();
            after_edge(base + 3);
            low = step == 0 ? base + 1 : base + 2;
            if (sel_changes != changes + 1 || SEL !== 1'b0)
                fail($sformatf("5 us ATT at step %0d: no attack", step));
            else begin
                expect_edge($sformatf("attack from step %0d", step), sel_edge, low, base + 2);
                if (sel_time - began > 3 * PERIOD) fail($sformatf("attack from step %0d took over 3 cycles", step));
            end
            expect_blank($sformatf("reset after the attack from step %0d", step), sel_edge);
        end
    endtask

    // ------------------------------------------------ releases masked in reset
    task automatic masked_release_count;
        int switched;
        enter_high_automatic();
        start_attack(switched);
        fork
            check_attack(switched);
            masked_releases(switched, 0);
        join
        expect_release("count after REL during reset", switched + BLANK);
        masked_attacks(switched + BLANK + HOLD, 52);
    endtask

    // ------------------------------------------------ REL at the count's last cycle
    // A REL in the cycle before edge E-2 restarts the count at E, the edge
    // that would have released; one that spans edge E-2 is seen twice.
    task automatic release_phases;
        int switched, finish;
        enter_high_automatic();
        attack(switched);
        expect_blank("reset after the attack", switched);
        finish = switched + BLANK + HOLD;
        for (int step = 1; step < PHASES; step++) begin
            at_phase(finish - 3, step);
            pulse_release();
            after_edge(finish);
            if (SEL !== 1'b0) fail($sformatf("REL at step %0d of the last cycle did not restart", step));
            finish += HOLD + (PERIOD * step / PHASES + PULSE > PERIOD ? 1 : 0);
        end

        // one cycle later is too late
        at_phase(finish - 2, 32);
        pulse_release();
        fork
            expect_release("REL after the last cycle", finish - HOLD);
            masked_attacks(finish, 0);
        join

        // on the edge itself the REL is taken at E-3 or E-2
        attack(switched);
        finish = switched + BLANK + HOLD;
        at_phase(finish - 3, 0);
        pulse_release();
        after_edge(finish);
        if (SEL !== 1'b0) fail("REL at step 0 of the last cycle did not restart");
        after_edge(finish + HOLD);
        if (SEL !== 1'b1) fail("no release after REL at step 0");
        else expect_edge("release after REL at step 0", sel_edge, finish - 1 + HOLD, finish + HOLD);
    endtask

    // ------------------------------------------------ AUTO at every phase
    task automatic auto_phases;
        int      base, changes, switched;
        realtime fell;
        AUTO  = 1'b0;
        RANGE = 1'b1;
        after_edge(edges + 10);
        for (int step = 0; step < PHASES; step++) begin
            // entering automatic mode keeps the range
            to_phase(step, base);
            changes = sel_changes;
            AUTO    = 1'b1;
            after_edge(base + 4);
            if (sel_changes != changes || SEL !== 1'b1)
                fail($sformatf("AUTO rising at step %0d stepped the range", step));
            attack(switched);
            after_edge(switched + BLANK + 2);

            // leaving it gives RANGE back at once
            to_phase(step, base);
            AUTO = 1'b0;
            fell = $realtime;
            #(GATE);
            if (SEL !== 1'b1) fail($sformatf("AUTO falling at step %0d: SEL did not follow RANGE", step));
            after_edge(base + 3);
            expect_edge($sformatf("RST after AUTO fell at step %0d", step), rst_rise_edge,
                        step == 0 ? base + 2 : base + 3, base + 3);
            expect_blank($sformatf("reset after AUTO fell at step %0d", step), rst_rise_edge);
        end
    endtask

    // ------------------------------------------------ RANGE at every phase
    task automatic range_phases;
        int base;
        AUTO = 1'b0;
        after_edge(edges + 10);
        for (int step = 0; step < PHASES; step++) begin
            to_phase(step, base);
            RANGE = ~RANGE;
            #(GATE);
            if (SEL !== RANGE) fail($sformatf("RANGE at step %0d: SEL did not follow", step));
            after_edge(base + 3);
            expect_edge($sformatf("RST after RANGE at step %0d", step), rst_rise_edge,
                        step == 0 ? base + 2 : base + 3, base + 3);
            expect_blank($sformatf("reset after RANGE at step %0d", step), rst_rise_edge);
            after_edge(edges + 2);
        end
    endtask

    // ------------------------------------------------ EN release at every phase
    task automatic enable_phases;
        int      base, changes;
        realtime rise;
        AUTO  = 1'b1;
        RANGE = 1'b1;
        for (int step = 0; step < PHASES; step++) begin
            to_phase((step * 37 + 11) % PHASES, base);
            EN = 1'b0;
            #(GATE);
            expect_outputs($sformatf("EN fallen before step %0d", step), 1'b0, 1'b1);
            after_edge(base + 3);
            expect_outputs("EN low", 1'b0, 1'b1);

            // SEL may pulse for a few gate delays while the gated AUTO takes the select
            to_phase(step, base);
            EN   = 1'b1;
            rise = $realtime;
            #(GATE);
            changes = sel_changes;
            after_edge(base + 8);
            expect_edge($sformatf("RST after EN at step %0d", step), rst_fall_edge,
                        step <= PHASES / 2 ? base + 5 : base + 6, base + 6);
            if (rst_fall_time - rise < BLANK * PERIOD)
                fail($sformatf("RST shorter than 4 cycles after EN at step %0d", step));
            if (sel_changes != changes || SEL !== 1'b0)
                fail($sformatf("EN at step %0d did not start in the 6 kOhm range", step));
        end
    endtask

    // ------------------------------------------------ manual path with CLK held
    task automatic held_clock(input logic level);
        int state_changes;
        @(CLK);
        while (CLK !== level) @(CLK);
        clock_held = 1'b1;
        #(SETTLE);

        AUTO = 1'b0;
        for (int toggle = 0; toggle < 4; toggle++) begin
            RANGE = ~RANGE;
            #(GATE);
            if (SEL !== RANGE || RANGE_ACT !== RANGE)
                fail($sformatf("CLK held %b: SEL %b RANGE_ACT %b for RANGE %b", level, SEL, RANGE_ACT, RANGE));
            #(SETTLE);
        end

        EN = 1'b0;
        #(GATE);
        expect_outputs($sformatf("CLK held %b, EN low", level), 1'b0, 1'b1);
        RANGE = ~RANGE;
        #(GATE);
        if (SEL !== 1'b0) fail($sformatf("CLK held %b, EN low: SEL followed RANGE", level));

        // The range register holds 6 kOhm after EN fell, so AUTO selects 0
        EN = 1'b1;
        for (int toggle = 0; toggle < 4; toggle++) begin
            AUTO = ~AUTO;
            #(GATE);
            if (SEL !== (AUTO ? 1'b0 : RANGE))
                fail($sformatf("CLK held %b: SEL %b for AUTO %b RANGE %b", level, SEL, AUTO, RANGE));
            RANGE = ~RANGE;
            #(GATE);
            if (SEL !== (AUTO ? 1'b0 : RANGE))
                fail($sformatf("CLK held %b: SEL %b for AUTO %b RANGE %b", level, SEL, AUTO, RANGE));
            #(SETTLE);
        end
        state_changes = rst_changes;
        #(3 * PERIOD);
        if (RST !== 1'b1 || rst_changes != state_changes) fail($sformatf("CLK held %b: RST moved", level));

        clock_held = 1'b0;
        after_edge(edges + 10);
    endtask

    // ------------------------------------------------ sequence
    initial begin
        reset_test();
        power_up_count();
        attack_phases();
        masked_release_count();
        release_phases();
        auto_phases();
        range_phases();
        enable_phases();
        held_clock(1'b0);
        held_clock(1'b1);
        $display("cycles = %0d", edges);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
