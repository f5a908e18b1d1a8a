// Real-number model of the generator around the controller's own RTL.
`timescale 1ns / 1ps
module vbbgen_model #(
    parameter real C_PUMP       = 3.0e-12,
    parameter real V_LOSS       = 0.2,
    parameter real Q_MAX        = 5.0e-12,
    parameter real SUPPLY_RATIO = 1.1,
    parameter real C_SWITCH     = 0.8e-12,
    parameter real I_IDLE_WELL  = 0.0,
    parameter real I_IDLE       = 0.0,
    parameter real T_TRANSFER   = 5.0,
    parameter real V_SWITCH     = 0.0,
    parameter real T_DECIDE     = 3.0,
    parameter real Q_DECISION   = 60e-15,
    parameter real I_CMP_IDLE   = 0.0,
    parameter real VDD_MIN      = 0.7,
    parameter real RATIO        = 7.0 / 15.0,
    parameter real R_DIV        = 7.5e6,
    parameter real I_CTRL_FAST  = 1e-6,
    parameter real I_CTRL_RET   = 0.1e-6,
    parameter real C_WELL       = 92e-12,
    parameter real I_ARRAY      = 20e-12,
    parameter real G_ARRAY      = 1e-12,
    parameter real V_START      = 0.0
) (
    input  logic CLK,
    input  logic MODE,
    input  logic RSTN,
    input  real  vdd,
    input  real  vref,
    input  real  r_load,    // from VBB to VSS, Ohm
    output logic READY,
    output logic PCK,
    output logic CMPCK,
    output logic DEC,
    output real  vbb,
    output real  vmid,
    output real  q_supply   // drawn from VDD since time 0, C
);

    real q_out;
    real q_pump;
    real q_cmp;
    real q_idle;
    real i_div;
    real i_in;

    // CONTROLLER
    vbb_ctrl ctrl (.CLK, .MODE, .RSTN, .DEC, .PCK, .CMPCK, .READY);

    // SENSE PATH
    vbb_div_model #(.RATIO(RATIO), .R_DIV(R_DIV)) div (.vref, .vbb, .vmid, .i_well(i_div));

    vbb_cmp_model #(.V_SWITCH(V_SWITCH), .T_DECIDE(T_DECIDE), .Q_DECISION(Q_DECISION), .VDD_MIN(VDD_MIN))
        cmp (.CMPCK, .vmid, .vdd, .DEC, .q_supply(q_cmp));

    // PUMP PATH
    vbb_pump_model #(.C_PUMP(C_PUMP), .V_LOSS(V_LOSS), .Q_MAX(Q_MAX), .SUPPLY_RATIO(SUPPLY_RATIO), .C_SWITCH(C_SWITCH),
                     .T_TRANSFER(T_TRANSFER))
        pump (.PCK, .vdd, .vbb, .q_out, .q_supply(q_pump));

    // WELL
    always @* i_in = i_div + I_IDLE_WELL - vbb / r_load;

    vbb_well_model #(.C_WELL(C_WELL), .I_ARRAY(I_ARRAY), .G_ARRAY(G_ARRAY), .V_START(V_START))
        well (.q_out, .i_in, .vbb);

    // CLOCK OVERHEAD
    // Idle currents of the comparator, the idle pump path and the controller, charged once a CLK
    // period. The controller's current is fitted apart while its prescaler runs (retention after
    // READY), because the prescaler and the frame decode then switch as well.
    realtime last;
    initial begin
        q_idle = 0.0;
        last   = 0;
    end

    always @(posedge CLK) begin
        q_idle = q_idle + (I_CMP_IDLE + I_IDLE + (ctrl.count_run ? I_CTRL_RET : I_CTRL_FAST))
                          * ($realtime - last) * 1e-9;
        last   = $realtime;
    end

    always @* q_supply = q_pump + q_cmp + q_idle;

endmodule
