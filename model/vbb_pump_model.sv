// Charge pump, ECG and clock driver as charge packets on the edges of PCK; their idle currents are in the top level.
`timescale 1ns / 1ps
module vbb_pump_model #(
    parameter real C_PUMP       = 3.0e-12,  // effective flying capacitance, F
    parameter real V_LOSS       = 0.2,      // transfer and discharge losses, V
    parameter real Q_MAX        = 5.0e-12,  // most a period can move in its two half periods, C
    parameter real SUPPLY_RATIO = 1.1,      // supply charge per unit of charge out of VBB
    parameter real C_SWITCH     = 0.8e-12,  // switched capacitance a pumped period, F
    parameter real T_TRANSFER   = 5.0       // from a PCK edge to the end of its transfer, ns
) (
    input  logic PCK,
    input  real  vdd,
    input  real  vbb,
    output real  q_out,     // charge taken out of VBB since time 0, C
    output real  q_supply   // supply charge of the pumped periods since time 0, C
);

    // PERIOD CHARGE
    // Each pumped period moves C_PUMP (VDD - V_LOSS - |VBB|) out of the well, half on each
    // PCK edge, because the two branches transfer in turn. With the well shallow the transfer
    // runs out of time before the flying cap settles, so the charge levels off at Q_MAX.
    function automatic real period_charge(input real supply, input real well);
        real charge;
        charge = C_PUMP * (supply - V_LOSS + well);
        if (charge > Q_MAX) charge = Q_MAX;
        return charge > 0.0 ? charge : 0.0;
    endfunction

    initial begin
        q_out    = 0.0;
        q_supply = 0.0;
    end

    always @(posedge PCK) begin
        q_supply = q_supply + SUPPLY_RATIO * period_charge(vdd, vbb) + C_SWITCH * vdd;
        #(T_TRANSFER) q_out = q_out + 0.5 * period_charge(vdd, vbb);
    end

    always @(negedge PCK)
        #(T_TRANSFER) q_out = q_out + 0.5 * period_charge(vdd, vbb);

endmodule
