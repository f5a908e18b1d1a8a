`timescale 1ns/1ps

module vbb_ctrl_tb;

    localparam real PERIOD = 50.0;
    localparam real SETTLE = 3.0;    // output check after a CLK edge, covers unit cell delays

    logic CLK  = 1'b0;
    logic MODE = 1'b0;
    logic RSTN;
    logic DEC  = 1'bx;
    wire  PCK;
    wire  CMPCK;
    wire  READY;

    vbb_ctrl dut (.CLK, .MODE, .RSTN, .DEC, .PCK, .CMPCK, .READY);

    int failures        = 0;
    integer seed        = 17;
    int unknown_outputs = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %0.1f ns: %s", $realtime, what);
        end
    endtask

    // CLOCK
    always #(PERIOD / 2) CLK = ~CLK;

    // COMPARATOR MODEL
    // DEC is unknown from the evaluating edge until it resolves, so an early sample shows up as x.
    // A decision cut short by RSTN leaves DEC unknown, and a starved comparator (low supply) holds DEC.
    logic answer = 1'b1;    // 1 while VBB is above the level
    bit   starved = 1'b0;
    bit   cut     = 1'b0;
    int   cut_decisions = 0;
    always @(posedge CMPCK) if (!starved) begin
        cut = 1'b0;
        DEC = 1'bx;
        #8 DEC = cut ? 1'bx : answer;
        if (cut) cut_decisions++;
    end
    always @(negedge CMPCK) if (RSTN !== 1'b1) cut = 1'b1;

    // SCOREBOARD
    // READY is expected from the first decision with DEC = 0 that follows one with DEC = 1.
    int   period        = 0;    // rising CLK edges so far
    int   decisions     = 0;
    int   pumps         = 0;
    int   resets        = 0;
    int   ready_rises   = 0;
    int   last_decision = 0;
    int   gap           = 0;    // periods between the last two decisions
    logic decided       = 1'b0;
    logic expect_pumped = 1'b0;
    logic expect_ready  = 1'b0;
    realtime first_decision_after = 0;
    realtime first_decision_at    = 0;

    // decision schedule
    int   since_release = 0;    // rising CLK edges since RSTN rose
    int   mode_steady   = 0;    // rising CLK edges with MODE unchanged
    int   ready_age     = 0;    // rising CLK edges with READY high
    logic mode_before   = 1'b0;
    logic ready_before  = 1'b0;
    bit   gap_known     = 1'b0;

    always @(negedge RSTN) begin
        resets++;
        decided       = 1'b0;
        expect_pumped = 1'b0;
        expect_ready  = 1'b0;
        since_release = 0;
        gap_known     = 1'b0;
    end

    always @(posedge CMPCK) begin
        check(CLK === 1'b0, "CMPCK rose while CLK is high");
        decided = 1'b1;
        decisions++;
        gap = period - last_decision;
        last_decision = period;
        if (first_decision_at < first_decision_after) first_decision_at = $realtime;
        if (gap_known) begin
            check(gap <= 16, $sformatf("decision gap %0d", gap));
            if (mode_before && mode_steady >= 4)
                check(gap == 1, $sformatf("decision gap %0d in steady fast mode", gap));
            if (!mode_before && mode_steady >= 36 && ready_age >= 36)
                check(gap == 16, $sformatf("decision gap %0d in steady retention", gap));
        end
        gap_known = 1'b1;
    end

    always @(posedge PCK) begin
        check(CLK === 1'b1, "PCK rose while CLK is low");
        pumps++;
    end

    always @(posedge READY) ready_rises++;

    always @(posedge CLK) begin
        logic pump_expected;
        logic pumped_next;
        logic ready_next;
        int   resets_before;
        period++;
        resets_before = resets;
        if (RSTN) since_release++;
        if (MODE === mode_before) mode_steady++;
        else mode_steady = 0;
        mode_before = MODE;
        if (RSTN && since_release >= 2 && !ready_before)
            check(decided, "period before READY not decided");
        pump_expected = decided && DEC === 1'b1;
        pumped_next   = expect_pumped || (decided && DEC === 1'b1);
        ready_next    = expect_ready || (decided && DEC === 1'b0 && expect_pumped);
        decided = 1'b0;
        #(SETTLE);

        // A reset inside the settling time voids this edge's expectations.
        if (RSTN && resets == resets_before) begin
            check(PCK === pump_expected, $sformatf("PCK is %b, expected %b", PCK, pump_expected));
            expect_pumped = pumped_next;
            expect_ready  = ready_next;
            check(READY === expect_ready, $sformatf("READY is %b, expected %b", READY, expect_ready));
        end
        ready_before = READY;
        ready_age = READY === 1'b1 ? ready_age + 1 : 0;
    end

    // PULSE WIDTHS
    // A runt on either clock output would clock the comparator or the pump driver half-way.
    realtime pck_rise;
    realtime cmpck_rise;
    always @(posedge PCK) pck_rise = $realtime;
    always @(negedge PCK) if (RSTN) check($realtime - pck_rise > 0.4 * PERIOD, "PCK pulse too short");
    always @(posedge CMPCK) cmpck_rise = $realtime;
    always @(negedge CMPCK) if (RSTN) check($realtime - cmpck_rise > 0.4 * PERIOD, "CMPCK pulse too short");

    // RESET AND UNKNOWN OUTPUTS
    // Icarus misreads $isunknown of a concatenation, so the outputs are reduced with XOR instead.
    bit watch_unknown = 1'b0;
    always @(PCK or CMPCK or READY or CLK)
        if (watch_unknown && (^{PCK, CMPCK, READY}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN %0.1f ns: PCK %b CMPCK %b READY %b", $realtime, PCK, CMPCK, READY);
        end

    always @(CLK) if (!RSTN && watch_unknown) begin
        #1;
        if (!RSTN) check({PCK, CMPCK, READY} === 3'b000, "outputs not low in reset");
    end

    // STOPPED CLOCKS
    int stopped_edges = 0;
    bit watch_stopped = 1'b0;
    always @(dut.count_clk or dut.ready_clk or dut.sync_clk) if (watch_stopped) stopped_edges++;

    // The synchroniser and READY clocks also stand still in steady retention.
    int steady_edges = 0;
    bit watch_steady = 1'b0;
    always @(dut.ready_clk or dut.sync_clk) if (watch_steady) steady_edges++;

    // SEQUENCE HELPERS
    task automatic periods(input int count);
        repeat (count) @(posedge CLK);
    endtask

    function automatic int pick(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // A time within a period that never falls on a CLK edge, so RTL and gates see the same order
    function automatic real any_phase();
        return 0.05 + 0.1 * pick(500);
    endfunction

    task automatic reset_and_hold(input logic mode, input logic level, input bit starve);
        #(SETTLE);
        RSTN = 1'b0;
        MODE = mode;
        periods(4);

        // after any decision in flight at the reset has resolved
        starved = starve;
        if (starve) DEC = level;
    endtask

    // Decisions after a release: deep find DEC = 0, then pumping find DEC = 1, then one finds DEC = 0.
    // Every period is decided until READY, whatever MODE says.
    // The answer changes only at a rising CLK edge, after the last decision has resolved.
    task automatic wake(input int deep, input int pumping, input int baseline);
        int pumps_before;
        pumps_before = pumps;
        for (int step = 0; step <= deep + pumping; step++) begin
            answer = step >= deep && step < deep + pumping;
            @(posedge CMPCK);
            if (decisions - baseline > 1)
                #1 check(gap == 1, $sformatf("wake-up decision gap %0d", gap));
            @(posedge CLK);
            #(SETTLE);
            if (step < deep + pumping)
                check(READY === 1'b0, $sformatf("READY set by wake-up decision %0d of %0d", step + 1, deep + pumping + 1));
        end
        check(READY === 1'b1, "READY not set by the first DEC = 0 decision after a DEC = 1 decision");
        check(pumps - pumps_before == pumping,
              $sformatf("%0d pump periods during wake-up, expected %0d", pumps - pumps_before, pumping));
    endtask

    task automatic reset_and_wake(input logic mode, input int deep, input int pumping, input real release_phase);
        int baseline;
        reset_and_hold(mode, 1'b0, 1'b0);
        #(release_phase);
        RSTN = 1'b1;
        baseline = decisions;
        wake(deep, pumping, baseline);
    endtask

    // A starved comparator holds DEC at its power-up level, as during a supply ramp. Every period is
    // decided, none may set READY, and pumping follows DEC. Then the comparator starts to decide.
    task automatic starved_wake(input logic mode, input logic level, input int count, input int pumping);
        int baseline;
        int pumps_before;
        reset_and_hold(mode, level, 1'b1);
        #(any_phase());
        RSTN = 1'b1;
        baseline = decisions;
        pumps_before = pumps;
        periods(count);
        #(SETTLE);
        check(READY === 1'b0, $sformatf("READY set with DEC held at %b", level));
        check(decisions - baseline >= count - 2,
              $sformatf("%0d decisions in %0d periods with DEC held", decisions - baseline, count));
        if (level) check(pumps - pumps_before >= count - 3, "pump periods missing with DEC held at 1");
        else       check(pumps == pumps_before, "pump period with DEC held at 0");
        starved = 1'b0;
        wake(0, pumping, baseline);
    endtask

    task automatic retention_frames(input int frames);
        int decisions_before;
        int pumps_before;
        int pumps_wanted;
        #(SETTLE) MODE = 1'b0;
        periods(40);
        @(posedge CMPCK);
        #1;
        decisions_before = decisions;
        pumps_before = pumps;
        pumps_wanted = 0;
        steady_edges = 0;
        watch_steady = 1'b1;
        repeat (frames) begin
            answer = $random(seed) & 1;
            pumps_wanted += answer;
            @(posedge CLK);
            repeat (15) @(posedge CLK);
            @(negedge CLK);
            #(SETTLE);
            check(gap == 16, $sformatf("retention decision gap %0d, expected 16", gap));
        end
        check(decisions - decisions_before == frames,
              $sformatf("%0d decisions in %0d retention frames", decisions - decisions_before, frames));
        check(pumps - pumps_before == pumps_wanted,
              $sformatf("%0d pump periods in retention, expected %0d", pumps - pumps_before, pumps_wanted));
        check(READY === 1'b1, "READY lost in retention");
        watch_steady = 1'b0;
        check(steady_edges == 0, $sformatf("%0d edges on stopped clocks in retention", steady_edges));
    endtask

    task automatic switch_to_fast(input real phase);
        realtime changed;
        @(posedge CLK);
        #(phase);
        MODE = 1'b1;
        changed = $realtime;
        first_decision_after = changed;
        first_decision_at = 0;
        periods(3);
        @(negedge CLK);
        #(SETTLE);
        check(first_decision_at > changed && first_decision_at - changed <= 3 * PERIOD,
              $sformatf("MODE change at %0.1f ns, phase %0.1f ns not in effect within 3 periods", changed, phase));
        repeat (8) begin
            @(negedge CLK);
            #(SETTLE);
            check(gap == 1, $sformatf("fast mode decision gap %0d", gap));
        end
    endtask

    // RESETS AND MODE CHANGES AT ANY MOMENT
    // The comparator's answer, MODE and RSTN change at independent random times, and the
    // scoreboard and the decision schedule checks judge every period.
    int resets_in_pck   = 0;
    int resets_in_cmpck = 0;

    task automatic reset_anywhere(input int count);
        for (int step = 0; step < count; step++) begin
            periods(1 + pick(60));
            case (step % 4)
                1: wait (PCK === 1'b1);
                2: wait (CMPCK === 1'b1);
                default: ;
            endcase
            #(step % 4 == 0 ? any_phase() : 0.05 + 0.1 * pick(200));
            if (PCK === 1'b1) resets_in_pck++;
            if (CMPCK === 1'b1) resets_in_cmpck++;
            RSTN = 1'b0;
            #(SETTLE) check({PCK, CMPCK, READY} === 3'b000, "outputs not cleared by RSTN");
            #(0.05 + 0.1 * pick(step % 3 == 0 ? 20 : 1500));
            RSTN = 1'b1;
        end
    endtask

    task automatic unsettle(input int count);
        fork
            begin : answers
                forever begin
                    #(any_phase() + PERIOD * pick(40));
                    answer = ~answer;
                end
            end
            begin : modes
                forever begin
                    #(any_phase() + PERIOD * pick(pick(2) ? 3 : 60));
                    MODE = ~MODE;
                end
            end
            reset_anywhere(count);
        join_any
        disable answers;
        disable modes;
    endtask

    // TEST SEQUENCE
    initial begin
        int rises_before;
        RSTN = 1'b0;
        #(PERIOD) watch_unknown = 1'b1;

        // wake-up in retention mode, released in either CLK phase
        reset_and_wake(1'b0, 0, 10, 7.0);
        retention_frames(5);
        reset_and_wake(1'b0, 0, 3, 31.0);
        retention_frames(3);

        // MODE to fast at several phases, and back
        for (int step = 0; step < 6; step++) begin
            answer = $random(seed) & 1;
            switch_to_fast(1.0 + 8.7 * step);

            // prescaler and READY clocks stopped in fast mode
            stopped_edges = 0;
            watch_stopped = 1'b1;
            periods(20);
            watch_stopped = 1'b0;
            check(stopped_edges == 0, $sformatf("%0d edges on stopped clocks in fast mode", stopped_edges));

            retention_frames(2 + step % 2);
        end

        // wake-up in fast mode, with a MODE change before READY
        reset_and_wake(1'b1, 0, 6, 12.0);
        fork
            reset_and_wake(1'b1, 0, 8, 40.0);
            begin
                periods(8);
                #(SETTLE) MODE = 1'b0;
            end
        join
        retention_frames(2);

        // well already below the level at release: READY waits for a DEC = 1 decision
        reset_and_wake(1'b0, 5, 2, 18.0);
        retention_frames(2);
        reset_and_wake(1'b1, 1, 1, 33.0);
        reset_and_wake(1'b0, 40, 1, 3.0);
        retention_frames(2);

        // comparator starved after release, DEC held at either level, then deciding
        starved_wake(1'b0, 1'b0, 40, 3);
        retention_frames(2);
        starved_wake(1'b1, 1'b0, 25, 1);
        starved_wake(1'b0, 1'b1, 30, 2);
        retention_frames(2);
        starved_wake(1'b1, 1'b1, 20, 4);

        // MODE to fast at arbitrary phases
        for (int step = 0; step < 8; step++) begin
            answer = $random(seed) & 1;
            switch_to_fast(any_phase());
            retention_frames(2);
        end

        // asynchronous reset while pumping, in fast mode and in retention
        #(SETTLE) MODE = 1'b1;
        answer = 1'b1;
        periods(6);
        wait (PCK === 1'b1);
        #5 RSTN = 1'b0;
        #(SETTLE) check({PCK, CMPCK, READY} === 3'b000, "outputs not cleared by RSTN");
        periods(3);
        reset_and_wake(1'b0, 0, 2, 20.0);
        retention_frames(1);
        answer = 1'b1;
        wait (PCK === 1'b1);
        #7 RSTN = 1'b0;
        #(SETTLE) check({PCK, CMPCK, READY} === 3'b000, "outputs not cleared by RSTN in retention");
        periods(2);
        reset_and_wake(1'b0, 0, 1, 44.0);
        retention_frames(1);
        wait (CMPCK === 1'b1);
        #2 RSTN = 1'b0;
        #(SETTLE) check({PCK, CMPCK, READY} === 3'b000, "outputs not cleared by RSTN during a decision");
        periods(2);
        reset_and_wake(1'b0, 2, 2, 9.0);
        retention_frames(2);

        // resets, MODE and the well at random moments
        rises_before = ready_rises;
        unsettle(120);
        check(ready_rises - rises_before >= 40,
              $sformatf("only %0d READY rises among random resets", ready_rises - rises_before));
        check(resets_in_pck >= 10 && resets_in_cmpck >= 10,
              $sformatf("%0d resets with PCK high, %0d with CMPCK high", resets_in_pck, resets_in_cmpck));
        reset_and_wake(1'b0, 3, 2, 29.0);
        retention_frames(3);

        $display("decisions = %0d", decisions);
        $display("pump_periods = %0d", pumps);
        $display("ready_rises = %0d", ready_rises);
        $display("resets = %0d", resets);
        $display("cut_decisions = %0d", cut_decisions);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0) $fatal(1, "vbb_ctrl testbench failed");
        $finish;
    end

    // WATCHDOG
    initial begin
        #(40000 * PERIOD);
        $fatal(1, "vbb_ctrl testbench timed out");
    end

endmodule
