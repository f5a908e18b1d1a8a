// Resistive divider from VREF to VBB.
`timescale 1ns / 1ps
module vbb_div_model #(
    parameter real RATIO = 7.0 / 15.0,   // share of VREF - VBB across the upper string
    parameter real R_DIV = 7.5e6         // whole string, Ohm
) (
    input  real vref,
    input  real vbb,
    output real vmid,
    output real i_well    // into VBB, A
);

    always @* begin
        vmid   = vref - RATIO * (vref - vbb);
        i_well = (vref - vbb) / R_DIV;
    end

endmodule
