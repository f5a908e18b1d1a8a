// Pump controller: mode synchroniser, retention prescaler, comparator clock, pump clock gate and ready flag.
module vbb_ctrl (
    input  logic CLK,
    input  logic MODE,   // 1 fast, 0 retention, asynchronous
    input  logic RSTN,
    input  logic DEC,    // 1 pump, valid before the rising CLK edge
    output logic PCK,
    output logic CMPCK,
    output logic READY
);

    logic mode_meta;
    logic mode_fast;
    logic run;            // first rising CLK edge after reset seen
    logic pumped;         // a decision since reset has found DEC = 1
    logic ready_clk;
    (* keep *) logic count_run;   // own net, so the prescaler clock gate stays a two-input gate
    logic count_clk;
    logic count_rstn;
    logic [3:0] count;    // ripple prescaler
    (* keep *) logic frame_start;   // own net, so only the last decode gate sees count[0] toggle
    logic decide;
    logic cmpck_raw;
    logic pump;

    // MODE SYNCHRONISER
    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN) begin
            mode_meta <= 1'b0;
            mode_fast <= 1'b0;
        end else begin
            mode_meta <= MODE;
            mode_fast <= mode_meta;
        end

    // READY FLAG
    // READY is set by a decision that finds DEC = 0 after one that found DEC = 1, so it rises as VBB
    // crosses the level going down. A comparator too starved to decide during the supply ramp holds
    // its power-up DEC = 0, which must not count.
    // The clock is held high once READY is set, so these three flops stop in both modes.
    // Every clock gate enable below changes just after a rising CLK edge, while CLK is still high.
    assign ready_clk = CLK | READY;

    always_ff @(posedge ready_clk or negedge RSTN)
        if (!RSTN) begin
            run    <= 1'b0;
            pumped <= 1'b0;
            READY  <= 1'b0;
        end else begin
            run    <= 1'b1;
            pumped <= pumped | (run & DEC);
            READY  <= pumped & ~DEC;
        end

    // RETENTION PRESCALER
    // Held clear with its clock stopped until READY and in fast mode, so a count of 0 decides every period.
    // The first stage counts on the falling edge of ~CLK, which is the rising edge of CLK.
    assign count_run  = READY & ~mode_fast;
    assign count_clk  = ~CLK & count_run;
    assign count_rstn = RSTN & count_run;

    always_ff @(negedge count_clk or negedge count_rstn)
        if (!count_rstn) count[0] <= 1'b0;
        else             count[0] <= ~count[0];

    for (genvar stage = 1; stage < 4; stage++) begin : g_ripple
        always_ff @(negedge count[stage-1] or negedge count_rstn)
            if (!count_rstn) count[stage] <= 1'b0;
            else             count[stage] <= ~count[stage];
    end

    // COMPARATOR CLOCK
    // decide settles while CLK is high and holds through the low phase, so CMPCK cannot glitch.
    // CLK meets decide in a kit two-input gate and buffer, because a mapped four-input NOR
    // driving the comparator rose 7.6 ns after CLK at ss_cold.
    assign frame_start = run & (count[3:1] == 3'd0);
    assign decide      = frame_start & ~count[0];

`ifdef SYNTHESIS
    sky130_fd_sc_hd__nor2b_1   cmpck_gate   (.A(CLK), .B_N(decide), .Y(cmpck_raw));
    sky130_fd_sc_hd__clkbuf_1  cmpck_driver (.A(cmpck_raw), .X(CMPCK));
`else
    assign cmpck_raw = ~CLK & decide;
    assign CMPCK     = cmpck_raw;
`endif

    // PUMP CLOCK GATE
    always_latch
        if (!RSTN)     pump = 1'b0;
        else if (!CLK) pump = DEC & decide;

    assign PCK = CLK & pump;

endmodule
