`timescale 1ns / 1ps

module vbb_logic_tb;

    `include "vbb_params.svh"

    localparam real PERIOD      = 50.0;
    localparam real SETTLE      = 3.0;      // output check after a CLK edge, covers unit cell delays
    localparam real VBB_LOW     = -0.75;
    localparam real VBB_HIGH    = -0.65;
    localparam real VDD_ON      = 1.2;
    localparam real BROWN_OUT   = 0.5;      // supply dip that keeps the comparator's latch
    localparam real VREF_ON     = 0.6;
    localparam real R_FAST      = 35e3;
    localparam real R_RETENTION = 140e6;
    localparam real R_OFF       = 1e3;      // bleeds the well while the supply is off
    localparam real T_OFF       = 1000.0;
    localparam real T_RAMP      = 2000.0;
    localparam real T_STARTUP   = 6000.0;   // READY after the start of the ramp
    localparam int  STEADY      = 36;       // periods with MODE, load and READY unchanged

    // A release with the supply up may find the well up to 40 mV below the level. In retention
    // only the divider's 0.2 uA lifts it back, about 2 mV/us, so READY may take 20 us.
    localparam real T_REARM     = 25000.0;

    logic CLK = 1'b0;
    logic MODE;
    logic RSTN;
    real  vdd    = 0.0;
    real  vref   = VREF_ON;
    real  r_load = R_OFF;
    wire  READY;
    wire  PCK;
    wire  CMPCK;
    wire  DEC;
    real  vbb;
    real  vmid;
    real  q_supply;

    vbbgen_model `VBB_MODEL_PARAMS dut (.CLK, .MODE, .RSTN, .vdd, .vref, .r_load, .READY, .PCK, .CMPCK, .DEC,
                                        .vbb, .vmid, .q_supply);

    int     failures = 0;
    integer seed     = 41;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %0.1f ns: %s", $realtime, what);
        end
    endtask

    // CLOCK
    always #(PERIOD / 2) CLK = ~CLK;

    // SUPPLY, LOAD AND CONTROL HISTORY
    bit      powered    = 1'b0;     // ramp started
    real     vdd_start  = 0.0;      // supply at the start of the ramp
    bit      supply_up  = 1'b0;     // VDD settled at VDD_ON
    realtime ramp_start = 0;
    realtime mode_at    = 0;        // last MODE change
    realtime release_at = 0;        // last RSTN rise
    realtime ready_at   = 0;        // last READY rise
    realtime ready_due  = 0;        // READY expected by then, 0 when not expected
    realtime reset_at   = -1e9;     // last RSTN fall
    int      resets     = 0;

    always @(MODE or powered) r_load = !powered ? R_OFF : MODE ? R_FAST : R_RETENTION;

    always @(MODE) mode_at = $realtime;

    always @(negedge RSTN) begin
        resets++;
        reset_at  = $realtime;
        ready_due = 0;
    end

    always @(posedge RSTN) begin
        release_at = $realtime;
        ready_due  = supply_up ? $realtime + T_REARM : ramp_start + T_STARTUP;
    end

    function automatic bit steady();
        return RSTN === 1'b1 && READY === 1'b1 && supply_up
               && $realtime - mode_at >= STEADY * PERIOD && $realtime - ready_at >= STEADY * PERIOD;
    endfunction

    // READY
    int  ready_rises   = 0;
    int  ramp_releases = 0;     // power-up releases that led to READY
    bit  ramp_release  = 1'b0;
    real ready_lowest  = 0.0;   // VBB at READY rises
    real ready_highest = -1.0;
    real startup_worst = 0.0;   // READY after the start of a ramp, ns
    real rearm_worst   = 0.0;   // READY after a release with the supply up, ns
    int  held_pumps    = 0;     // ramps that start with DEC = 1

    always @(posedge READY) begin
        ready_rises++;
        ready_at  = $realtime;
        ready_due = 0;
        if (ramp_release) begin
            ramp_releases++;
            if ($realtime - ramp_start > startup_worst) startup_worst = $realtime - ramp_start;
        end else if ($realtime - release_at > rearm_worst) rearm_worst = $realtime - release_at;
        ramp_release = 1'b0;
        if (vbb < ready_lowest) ready_lowest = vbb;
        if (vbb > ready_highest) ready_highest = vbb;
        check(vbb >= VBB_LOW && vbb <= VBB_HIGH, $sformatf("READY rose with VBB at %.4f V", vbb));
        // From 0 V the comparator decides from 0.7 V on, 1.17 us into the ramp, and the well needs
        // longer than the rest of the ramp to reach its window. From a brown-out it need not.
        if (vdd_start == 0.0)
            check(supply_up, $sformatf("READY rose during the supply ramp, VDD %.3f V", vdd));
        check(RSTN === 1'b1, "READY rose in reset");
    end

    // The gates clear READY a cell delay after RSTN falls, and RSTN may be back by then.
    always @(negedge READY) check(RSTN === 1'b0 || $realtime - reset_at <= SETTLE, "READY fell with RSTN high");

    // DECISIONS
    // A decision belongs to the period whose rising CLK edge precedes its CMPCK pulse.
    int  period        = 0;
    int  last_decision = 0;
    bit  decided       = 1'b0;  // a decision in this low phase
    bit  overdue       = 1'b0;  // a missing retention decision already reported
    int  decisions     = 0;
    int  retention_checks = 0;
    int  fast_checks   = 0;

    function automatic bit steady_retention();
        return steady() && MODE === 1'b0;
    endfunction

    always @(posedge CMPCK) begin
        int gap;
        check(CLK === 1'b0, "CMPCK rose with CLK high");
        decisions++;
        decided = 1'b1;
        gap = period - last_decision;
        last_decision = period;
        if (steady_retention()) begin
            retention_checks++;
            if (!overdue) check(gap == 16, $sformatf("%0d periods between retention decisions", gap));
        end
        overdue = 1'b0;
    end

    // A decision every period from the third falling CLK edge after MODE rises or RSTN is released
    always @(negedge CLK) begin
        realtime since;
        #(SETTLE);
        since = mode_at > release_at ? mode_at : release_at;
        if (RSTN === 1'b1 && MODE === 1'b1 && $realtime - SETTLE - since > 2 * PERIOD) begin
            fast_checks++;
            check(decided, $sformatf("no decision in fast mode, MODE high since %0.1f ns", mode_at));
        end
    end

    // PUMP PERIODS
    // pump_due is taken at the rising CLK edge and judged at the next falling edge. A reset
    // since the decision voids the period.
    bit pump_due     = 1'b0;
    bit decision_ok  = 1'b0;    // RSTN high at the falling edge that opened the decision
    int decision_resets = 0;
    int pck_rises    = 0;       // since the last check
    int pumped       = 0;
    int skipped      = 0;
    int retention_pumps = 0;

    always @(posedge CLK) begin
        period++;
        pump_due = decided && DEC === 1'b1;
        decided  = 1'b0;
        if (steady_retention() && !overdue && period - last_decision > 16) begin
            overdue = 1'b1;
            check(1'b0, $sformatf("no retention decision since period %0d", last_decision));
        end
        if (ready_due != 0 && RSTN === 1'b1 && READY !== 1'b1 && $realtime > ready_due) begin
            check(1'b0, $sformatf("READY not set, RSTN released at %0.1f ns", release_at));
            ready_due = 0;
        end
    end

    always @(negedge CLK) begin
        bit valid;
        valid = decision_ok && resets == decision_resets && RSTN === 1'b1;
        decision_ok     = RSTN === 1'b1;
        decision_resets = resets;
        #(SETTLE);
        if (valid && resets == decision_resets) begin
            if (pump_due) begin
                pumped++;
                if (steady_retention()) retention_pumps++;
                check(pck_rises == 1, $sformatf("%0d PCK pulses in a pumped period", pck_rises));
            end else begin
                skipped++;
                check(pck_rises == 0, $sformatf("%0d PCK pulses in a skipped period", pck_rises));
            end
            check(PCK === 1'b0, "PCK high with CLK low");
        end
        pck_rises = 0;
    end

    // PULSE WIDTHS
    // A pumped period must pass the whole CLK high phase to the pump driver. RSTN clears both
    // outputs at once, so a pulse that it cuts short is expected. With the gates that includes a
    // pulse that starts less than a cell delay after RSTN falls.
    realtime pck_rise;
    realtime cmpck_rise;
    int      cut_pulses = 0;

    function automatic bit cut_by_reset(input realtime rise);
        return reset_at >= rise - SETTLE;
    endfunction

    always @(posedge PCK) begin
        check(CLK === 1'b1, "PCK rose with CLK low");
        pck_rises++;
        pck_rise = $realtime;
    end

    always @(negedge PCK)
        if (cut_by_reset(pck_rise)) cut_pulses++;
        else check($realtime - pck_rise >= 0.5 * PERIOD - 1.0,
                   $sformatf("PCK pulse of %0.2f ns", $realtime - pck_rise));

    always @(posedge CMPCK) cmpck_rise = $realtime;

    always @(negedge CMPCK)
        if (cut_by_reset(cmpck_rise)) cut_pulses++;
        else check($realtime - cmpck_rise >= 0.4 * PERIOD,
                   $sformatf("CMPCK pulse of %0.2f ns", $realtime - cmpck_rise));

    // WELL LEVEL
    // One failure for each excursion from the window in steady operation
    bit  outside     = 1'b0;
    int  fast_steady = 0;       // periods judged
    int  retention_steady = 0;
    real steady_lowest [2] = '{0.0, 0.0};     // by MODE
    real steady_highest[2] = '{-1.0, -1.0};

    always @(vbb) begin
        string mode_name;
        if (steady()) begin
            if (vbb < steady_lowest[MODE]) steady_lowest[MODE] = vbb;
            if (vbb > steady_highest[MODE]) steady_highest[MODE] = vbb;
        end
        if (steady() && (vbb < VBB_LOW || vbb > VBB_HIGH)) begin
            if (MODE) mode_name = "fast";
            else      mode_name = "retention";
            if (!outside) check(1'b0, $sformatf("VBB at %.4f V in steady %s mode", vbb, mode_name));
            outside = 1'b1;
        end else outside = 1'b0;
    end

    always @(posedge CLK) if (steady()) begin
        if (MODE) fast_steady++;
        else      retention_steady++;
    end

    // STIMULUS HELPERS
    function automatic int pick(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // A time within a period that never falls on a CLK edge. Every stimulus waits from a rising
    // CLK edge by such a time plus whole tenths of a nanosecond, so no change meets an edge.
    function automatic real any_phase();
        return 0.05 + 0.1 * pick(500);
    endfunction

    task automatic periods(input int count);
        repeat (count) @(posedge CLK);
    endtask

    // Supply off with the well bled to 0 V, then a 2 us ramp with RSTN released release_after
    // its start. The comparator's latch loses its state with the supply off, so the ramp starts
    // from the power-up DEC = 0. With after_pump the supply only dips to BROWN_OUT, between the
    // latch's retention level and its least working supply, once DEC is 1, so that a held
    // DEC = 1 meets the ramp as well.
    task automatic power_cycle(input logic mode, input real release_after, input real second_reset,
                               input bit after_pump);
        if (after_pump) begin
            fork : pump_decision
                wait (DEC === 1'b1);
                periods(1000);
            join_any
            disable pump_decision;
        end
        if (after_pump && DEC === 1'b1) #(0.05 + 0.1 * pick(400));
        else begin
            @(posedge CLK);
            #(any_phase());
        end
        RSTN      = 1'b0;
        supply_up = 1'b0;
        powered   = 1'b0;
        vdd       = after_pump && DEC === 1'b1 ? BROWN_OUT : 0.0;
        vdd_start = vdd;
        MODE      = mode;
        #(T_OFF);
        powered    = 1'b1;
        ramp_start = $realtime;
        if (DEC === 1'b1) held_pumps++;
        fork
            begin
                for (int step = 1; step <= 2000; step++) #(T_RAMP / 2000) vdd = vdd_start + (VDD_ON - vdd_start) * step / 2000;
                supply_up = 1'b1;
            end
            begin
                #(release_after) RSTN = 1'b1;
                ramp_release = 1'b1;
                if (second_reset > 0) begin
                    #(second_reset) RSTN = 1'b0;
                    #(0.1 * (1 + pick(1000))) RSTN = 1'b1;
                end
            end
        join
    endtask

    task automatic set_mode(input logic mode);
        @(posedge CLK);
        #(any_phase());
        MODE = mode;
    endtask

    // RESETS AND MODE CHANGES AT ANY MOMENT
    int resets_in_pck   = 0;
    int resets_in_cmpck = 0;

    task automatic reset_anywhere(input int count);
        for (int step = 0; step < count; step++) begin
            periods(1 + pick(pick(3) == 0 ? 40 : 600));
            // a pulse to cut, if one comes within 100 periods
            fork : pulse
                case (step % 4)
                    1: wait (PCK === 1'b1);
                    2: wait (CMPCK === 1'b1);
                    default: @(posedge CLK);
                endcase
                periods(100);
            join_any
            disable pulse;
            #(step % 4 == 0 ? any_phase() : 0.05 + 0.1 * pick(200));
            if (PCK === 1'b1) resets_in_pck++;
            if (CMPCK === 1'b1) resets_in_cmpck++;
            RSTN = 1'b0;
            #(0.1 * (1 + pick(step % 5 == 0 ? 30000 : 1500)));
            RSTN = 1'b1;
        end
    endtask

    task automatic unsettle(input int count);
        fork
            begin : modes
                forever begin
                    periods(1 + pick(pick(2) ? 4 : 800));
                    #(any_phase());
                    MODE = ~MODE;
                end
            end
            reset_anywhere(count);
        join_any
        disable modes;
    endtask

    // TEST SEQUENCE
    initial begin
        RSTN = 1'b0;
        MODE = 1'b0;

        // power-up from ramps, RSTN released anywhere from the start of the ramp to 0.4 us after it
        for (int cycle = 0; cycle < 16; cycle++) begin
            power_cycle(pick(2), 0.1 * (1 + pick(24000)), cycle % 3 == 2 ? 0.1 * (1 + pick(8000)) : 0.0,
                        cycle % 2);
            #(T_STARTUP);
            set_mode(~MODE);
            #(4000.0 + 0.1 * pick(40000));
            set_mode(~MODE);
            #(4000.0 + 0.1 * pick(40000));
        end

        // steady retention long enough for pumped periods, then steady fast mode
        set_mode(1'b0);
        #(150e3);
        set_mode(1'b1);
        #(30e3);

        // resets and MODE changes at random moments
        unsettle(300);

        // both modes steady again after the last release
        set_mode(1'b0);
        #(60e3);
        set_mode(1'b1);
        #(20e3);

        // COVERAGE
        // A bench that stopped judging would pass, so every kind of check must have run.
        check(ready_rises >= 200, $sformatf("only %0d READY rises", ready_rises));
        check(ramp_releases >= 12, $sformatf("only %0d ramps released into READY", ramp_releases));
        check(held_pumps >= 6, $sformatf("only %0d ramps with DEC = 1 held", held_pumps));
        check(retention_checks >= 1000, $sformatf("only %0d retention decisions judged", retention_checks));
        check(retention_pumps >= 10, $sformatf("only %0d pumped periods in steady retention", retention_pumps));
        check(fast_checks >= 10000, $sformatf("only %0d fast-mode periods judged", fast_checks));
        check(fast_steady >= 5000 && retention_steady >= 5000,
              $sformatf("only %0d fast and %0d retention periods of steady well level", fast_steady, retention_steady));
        check(resets_in_pck >= 20 && resets_in_cmpck >= 20,
              $sformatf("%0d resets with PCK high, %0d with CMPCK high", resets_in_pck, resets_in_cmpck));

        $display("decisions = %0d", decisions);
        $display("pumped_periods = %0d", pumped);
        $display("skipped_periods = %0d", skipped);
        $display("retention_checks = %0d", retention_checks);
        $display("retention_pumps = %0d", retention_pumps);
        $display("fast_checks = %0d", fast_checks);
        $display("steady_periods = %0d", fast_steady + retention_steady);
        $display("ready_rises = %0d", ready_rises);
        $display("ramp_releases = %0d", ramp_releases);
        $display("held_pumps = %0d", held_pumps);
        $display("resets = %0d", resets);
        $display("cut_pulses = %0d", cut_pulses);
        $display("ready_vbb_v = %.4f to %.4f", ready_lowest, ready_highest);
        $display("startup_worst_us = %.3f", startup_worst * 1e-3);
        $display("rearm_worst_us = %.3f", rearm_worst * 1e-3);
        $display("fast_vbb_v = %.4f to %.4f", steady_lowest[1], steady_highest[1]);
        $display("retention_vbb_v = %.4f to %.4f", steady_lowest[0], steady_highest[0]);
        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(20e6);
        $fatal(1, "vbb_logic_tb timed out");
    end

endmodule
