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
    logic answer = 1'b1;    // 1 while VBB is above the level
    always @(posedge CMPCK) begin
        DEC = 1'bx;
        #8 DEC = answer;
    end

    // SCOREBOARD
    int   period        = 0;    // rising CLK edges so far
    int   decisions     = 0;
    int   pumps         = 0;
    int   last_decision = 0;
    int   gap           = 0;    // periods between the last two decisions
    logic decided       = 1'b0;
    logic expect_ready  = 1'b0;
    realtime first_decision_after = 0;
    realtime first_decision_at    = 0;

    always @(posedge CMPCK) begin
        check(CLK === 1'b0, "CMPCK rose while CLK is high");
        decided = 1'b1;
        decisions++;
        gap = period - last_decision;
        last_decision = period;
        if (first_decision_at < first_decision_after) first_decision_at = $realtime;
    end

    always @(posedge PCK) begin
        check(CLK === 1'b1, "PCK rose while CLK is low");
        pumps++;
    end

    always @(posedge CLK) begin
        logic pump_expected;
        logic ready_next;
        period++;
        pump_expected = decided && DEC === 1'b1;
        ready_next    = expect_ready || (decided && DEC === 1'b0);
        decided = 1'b0;
        #(SETTLE);
        if (RSTN) begin
            check(PCK === pump_expected, $sformatf("PCK is %b, expected %b", PCK, pump_expected));
            expect_ready = ready_next;
            check(READY === expect_ready, $sformatf("READY is %b, expected %b", READY, expect_ready));
        end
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
    always @(dut.count_clk or dut.ready_clk) if (watch_stopped) stopped_edges++;

    // SEQUENCE HELPERS
    task automatic periods(input int count);
        repeat (count) @(posedge CLK);
    endtask

    task automatic reset_and_wake(input logic mode, input int pumping, input real release_phase);
        int pumps_before;
        #(SETTLE);
        RSTN = 1'b0;
        MODE = mode;
        answer = 1'b1;
        periods(4);
        #(release_phase);
        RSTN = 1'b1;
        expect_ready = 1'b0;
        decided = 1'b0;
        pumps_before = pumps;

        // Every period is decided until READY, whatever MODE says.
        // The answer changes only at a rising CLK edge, after the last decision has resolved.
        @(posedge CMPCK);
        repeat (pumping - 1) begin
            @(posedge CMPCK);
            #1 check(gap == 1, $sformatf("wake-up decision gap %0d", gap));
        end
        @(posedge CLK);
        answer = 1'b0;
        @(posedge CMPCK);
        #1 check(gap == 1, $sformatf("wake-up decision gap %0d", gap));
        @(posedge CLK);
        #(SETTLE);
        check(READY === 1'b1, "READY not set by the first DEC=0 decision");
        check(pumps - pumps_before == pumping,
              $sformatf("%0d pump periods during wake-up, expected %0d", pumps - pumps_before, pumping));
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

    // TEST SEQUENCE
    initial begin
        RSTN = 1'b0;
        #(PERIOD) watch_unknown = 1'b1;

        // wake-up in retention mode, released in either CLK phase
        reset_and_wake(1'b0, 10, 7.0);
        retention_frames(5);
        reset_and_wake(1'b0, 3, 31.0);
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
        reset_and_wake(1'b1, 6, 12.0);
        fork
            reset_and_wake(1'b1, 8, 40.0);
            begin
                periods(8);
                #(SETTLE) MODE = 1'b0;
            end
        join
        retention_frames(2);

        // asynchronous reset while pumping
        #(SETTLE) MODE = 1'b1;
        answer = 1'b1;
        periods(6);
        wait (PCK === 1'b1);
        #5 RSTN = 1'b0;
        #(SETTLE) check({PCK, CMPCK, READY} === 3'b000, "outputs not cleared by RSTN");
        periods(3);
        reset_and_wake(1'b0, 2, 20.0);

        $display("decisions = %0d", decisions);
        $display("pump_periods = %0d", pumps);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0) $fatal(1, "vbb_ctrl testbench failed");
        $finish;
    end

    // WATCHDOG
    initial begin
        #(4000 * PERIOD);
        $fatal(1, "vbb_ctrl testbench timed out");
    end

endmodule
