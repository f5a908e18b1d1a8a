// Clocked comparator as a switching point at VMID and a decision delay.
`timescale 1ns / 1ps
module vbb_cmp_model #(
    parameter real V_SWITCH   = 0.0,       // VMID at which DEC changes, V
    parameter real T_DECIDE   = 3.0,       // CMPCK to DEC, ns
    parameter real Q_DECISION = 60e-15,    // supply charge a decision, C
    parameter real VDD_MIN    = 0.7,       // below it no CMPCK reaches the latch, V
    parameter real V_RETAIN   = 0.3        // below it the latch loses its state, V
) (
    input  logic CMPCK,
    input  real  vmid,
    input  real  vdd,
    output logic DEC,      // 1 while VBB is above the level, so pump
    output real  q_supply
);

    real sample;

    initial begin
        DEC      = 1'b0;   // the latch powers up deciding "deep enough"
        q_supply = 0.0;
    end

    // The input is sampled on the rising edge, and the latch resolves T_DECIDE later.
    // A starved comparator decides nothing but holds its latch. Below V_RETAIN the latch loses
    // its state, so a power-up from there starts from DEC = 0 as at time 0.
    always @(posedge CMPCK) if (vdd >= VDD_MIN) begin
        sample   = vmid;
        q_supply = q_supply + Q_DECISION;
        #(T_DECIDE) DEC = sample > V_SWITCH;
    end

    always @(vdd) if (vdd < V_RETAIN) DEC = 1'b0;

endmodule
