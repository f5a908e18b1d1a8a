// Array well with the reservoir: charge balance on VBB.
`timescale 1ns / 1ps
module vbb_well_model #(
    parameter real C_WELL   = 92e-12,  // everything on VBB: well, reservoir, divider, pump, F
    parameter real I_ARRAY  = 20e-12,  // array leakage into the well at VBB = 0, A
    parameter real G_ARRAY  = 1e-12,   // its rise with reverse bias, A/V
    parameter real T_STEP   = 5.0,     // integration step of the continuous currents, ns
    parameter real V_START  = 0.0      // VBB at time 0, V
) (
    input  real q_out,     // taken out by the pump since time 0, C
    input  real i_in,      // into VBB from the divider, the load and the idle pump, A
    output real vbb
);

    real     q_taken;
    real     i_array;
    realtime last;
    logic    tick = 1'b0;

    initial begin
        vbb     = V_START;
        q_taken = 0.0;
        last    = 0;
    end

    always #(T_STEP) tick = ~tick;

    // C_WELL dVBB/dt = I_in + I_array(VBB) - I_pump
    always @(tick or q_out) begin
        i_array = I_ARRAY + G_ARRAY * (-vbb);
        vbb     = vbb + ((i_in + i_array) * ($realtime - last) * 1e-9 - (q_out - q_taken)) / C_WELL;
        q_taken = q_out;
        last    = $realtime;
    end

endmodule
