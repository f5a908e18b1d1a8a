// Model runs of the generator: pump-down in fast mode, and steady averages in either mode.
`timescale 1ns / 1ps
module vbbgen_run;

    `include "vbb_params.svh"

    localparam real PERIOD = 50.0;

    logic CLK  = 1'b0;
    logic MODE = 1'b1;
    logic RSTN = 1'b0;
    real  vdd  = 1.2;
    real  vref = 0.6;
    real  r_load = 1e15;
    wire  READY;
    wire  PCK;
    wire  CMPCK;
    wire  DEC;
    real  vbb;
    real  vmid;
    real  q_supply;

    vbbgen_model `VBB_MODEL_PARAMS dut (.CLK, .MODE, .RSTN, .vdd, .vref, .r_load, .READY, .PCK, .CMPCK, .DEC,
                                        .vbb, .vmid, .q_supply);

    // CLOCK AND RESET
    // as in the transistor benches: first rising CLK edge at 20.5 ns (the source's edge at 20 ns and its
    // buffer), RSTN released at 100.5 ns
    initial begin
        #20.5;
        forever begin
            CLK = 1'b1;
            #(PERIOD / 2) CLK = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial #100.5 RSTN = 1'b1;

    // TRACE OF VBB
    integer trace = 0;
    string  trace_path;
    always @(vbb) if (trace != 0) $fwrite(trace, "%.3f %.6e\n", $realtime, vbb);

    // MEAN LEVEL AND SUPPLY CURRENT
    real     vbb_area = 0.0;
    real     vbb_last = 0.0;
    realtime area_last = 0;
    bit      averaging = 1'b0;
    int      pumps = 0;
    int      decisions = 0;

    always @(vbb) begin
        if (averaging) vbb_area = vbb_area + vbb_last * ($realtime - area_last);
        vbb_last  = vbb;
        area_last = $realtime;
    end

    always @(posedge PCK) if (averaging) pumps++;
    always @(posedge CMPCK) if (averaging) decisions++;

    // RUNS
    string  run;
    integer mode_pick;
    real    t_start;
    real    t_span;
    real    q_start;

    initial begin
        if (!$value$plusargs("run=%s", run)) $fatal(1, "no +run given");
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "no +vdd given");
        if (!$value$plusargs("vref=%f", vref)) $fatal(1, "no +vref given");
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0) $fatal(1, "cannot write %s", trace_path);
        end

        // fast mode, well and array only, as the transistor pump-down
        if (run == "pumpdown") begin
            MODE = 1'b1;
            #5100;
        end

        // steady operation in either mode, averaged over a span once the start is behind
        else if (run == "steady") begin
            if (!$value$plusargs("mode=%d", mode_pick)) $fatal(1, "no +mode given");
            if (!$value$plusargs("r_load=%f", r_load)) $fatal(1, "no +r_load given");
            if (!$value$plusargs("settle_us=%f", t_start)) $fatal(1, "no +settle_us given");
            if (!$value$plusargs("span_us=%f", t_span)) $fatal(1, "no +span_us given");
            MODE    = mode_pick[0];
            t_start = 1e3 * t_start;
            t_span  = 1e3 * t_span;
            #(t_start);
            averaging = 1'b1;
            vbb_last  = vbb;
            area_last = $realtime;
            q_start   = q_supply;
            #(t_span);
            vbb_area = vbb_area + vbb_last * ($realtime - area_last);
            $display("vbb_mean_v = %.6f", vbb_area / t_span);
            $display("idd_mean_ua = %.6f", (q_supply - q_start) / (t_span * 1e-9) * 1e6);
            $display("pump_periods = %0d", pumps);
            $display("decisions = %0d", decisions);
            $display("ready = %0d", READY);
        end

        else $fatal(1, "unknown run %s", run);

        if (trace != 0) $fclose(trace);
        $finish;
    end

endmodule
