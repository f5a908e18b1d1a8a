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
    logic sync_en;        // MODE and the synchroniser disagree
    logic sync_open;      // clock request
    logic sync_hold;      // its complement
    logic sync_clear;
    logic sync_clk;
    logic reset;
    logic run;            // first rising CLK edge after reset seen
    logic pumped;         // a decision since reset has found DEC = 1
    logic ready_clk;
    logic count_run;
    logic count_clk;
    logic count_rstn;
    logic [3:0] count;    // ripple prescaler
    logic frame_n;        // the count is not 1
    logic decide;
    logic pumped_next;
    logic ready_next;
    logic pumped_n;
    logic pump_next;
    logic pump;

    // MODE SYNCHRONISER
    // Clocked only while MODE and the two flops disagree, so a steady MODE costs no clock edge.
    // The clock request is a set-reset latch of two NOR gates. A disagreement sets it at any
    // time, and it is cleared only while CLK is low, so a gated clock pulse is never cut short.
    // The clear term takes the latch's other output, so it lasts until the latch has flipped.
    // A MODE edge in the CLK high phase gives at worst a short pulse, in which only mode_meta
    // samples a changing input and mode_fast holds its value.
    assign sync_en = (MODE ^ mode_fast) | (mode_meta ^ mode_fast);

`ifdef SYNTHESIS
    assign reset = ~RSTN;

    sky130_fd_sc_hd__nor3_1 sync_clear_gate (.A(CLK), .B(sync_hold), .C(sync_en), .Y(sync_clear));
    sky130_fd_sc_hd__nor2_1 sync_request    (.A(sync_clear), .B(sync_hold), .Y(sync_open));
    sky130_fd_sc_hd__nor3_1 sync_keep       (.A(sync_en), .B(sync_open), .C(reset), .Y(sync_hold));
    sky130_fd_sc_hd__and2_1 sync_gate       (.A(CLK), .B(sync_open), .X(sync_clk));
`else
    always_latch
        if (sync_en || !RSTN) sync_open = 1'b1;
        else if (!CLK)        sync_open = 1'b0;

    assign sync_clk = CLK & sync_open;
`endif

    always_ff @(posedge sync_clk or negedge RSTN)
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
`ifdef SYNTHESIS
    sky130_fd_sc_hd__or2_1 ready_clock_gate (.A(CLK), .B(READY), .X(ready_clk));
`else
    assign ready_clk = CLK | READY;
`endif

    always_ff @(posedge ready_clk or negedge RSTN)
        if (!RSTN) begin
            run    <= 1'b0;
            pumped <= 1'b0;
            READY  <= 1'b0;
        end else begin
            run    <= 1'b1;
            pumped <= pumped_next;
            READY  <= ready_next;
        end

    // RETENTION PRESCALER
    // Held clear with its clock stopped until READY and in fast mode, when every period decides.
    // The first stage counts on the falling edge of ~CLK, which is the rising edge of CLK.
    // The clock gate is a two-input NOR whose inverted input takes count_run, so only the NOR
    // stage sees CLK: the synthesis script otherwise inverts CLK itself, in every mode.
    assign count_run  = READY & ~mode_fast;
    assign count_rstn = RSTN & count_run;

`ifdef SYNTHESIS
    sky130_fd_sc_hd__nor2b_1 count_clock_gate (.A(CLK), .B_N(count_run), .Y(count_clk));
`else
    assign count_clk = ~CLK & count_run;
`endif

    always_ff @(negedge count_clk or negedge count_rstn)
        if (!count_rstn) count[0] <= 1'b0;
        else             count[0] <= ~count[0];

    for (genvar stage = 1; stage < 4; stage++) begin : g_ripple
        always_ff @(negedge count[stage-1] or negedge count_rstn)
            if (!count_rstn) count[stage] <= 1'b0;
            else             count[stage] <= ~count[stage];
    end

    // COMPARATOR CLOCK
    // decide changes only while CLK is high, so CMPCK cannot glitch. Every input of decide comes
    // from a flop clocked by a rising CLK edge. In retention the frame is the count of 1, which
    // count[0] alone enters and leaves, and the ripple through the upper stages runs only while
    // count[0] holds frame_n high. A decode of the count of 0 waits for the whole ripple, which
    // outlasts the CLK high phase at ss_cold, and passes a transient 0 between 7 and 8.
    // CLK meets decide in one kit gate of double drive that drives the comparator itself: a
    // mapped four-input NOR rose 7.6 ns after CLK at ss_cold, and a buffer behind a small gate
    // costs a third more charge every decision. decide itself drives two gate inputs, so its
    // gate is the smallest a21boi.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__or4b_1   frame_gate  (.A(count[1]), .B(count[2]), .C(count[3]), .D_N(count[0]), .X(frame_n));
    sky130_fd_sc_hd__a21boi_0 decide_gate (.A1(count_run), .A2(frame_n), .B1_N(run), .Y(decide));
    sky130_fd_sc_hd__nor2b_2  cmpck_gate  (.A(CLK), .B_N(decide), .Y(CMPCK));
`else
    assign frame_n = count != 4'd1;
    assign decide  = run & ~(count_run & frame_n);
    assign CMPCK   = ~CLK & decide;
`endif

    // DECISION INPUTS
    // DEC toggles every few periods in fast mode. It meets three kit gates and no inverter, and
    // once pumped and READY are set only the pump latch's input still follows it.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__and2_1   pump_gate   (.A(DEC), .B(decide), .X(pump_next));
    sky130_fd_sc_hd__a21o_1   pumped_gate (.A1(run), .A2(DEC), .B1(pumped), .X(pumped_next));
    sky130_fd_sc_hd__o21bai_1 ready_gate  (.A1(DEC), .A2(pumped_n), .B1_N(READY), .Y(ready_next));
    assign pumped_n = ~pumped;
`else
    assign pump_next   = DEC & decide;
    assign pumped_next = pumped | (run & DEC);
    assign ready_next  = READY | (pumped & ~DEC);
`endif

    // PUMP CLOCK GATE
    always_latch
        if (!RSTN)     pump = 1'b0;
        else if (!CLK) pump = pump_next;

    assign PCK = CLK & pump;

endmodule
