# Comparator noise

vbb_cmp is a clocked StrongARM whose PMOS input pair integrates the difference between VMID and VRN onto its outputs for a few nanoseconds before the cross-coupled pairs regenerate. ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the input-referred noise below is an estimate from a .noise analysis at one operating point, the start of integration. It is not a transient noise simulation.

## Method

The cmp_noise bench biases the comparator with the divider from VREF (0.60 V through 1 kOhm) to VBB (-0.70 V behind 100 Ohm and 50 pF), as the comparator bench does.

- CMPCK is held high, so the reset switches are open and the tail is on. A free latch has no DC solution at the start of integration (it is either regenerated or metastable), so both outputs are held at 0 V, their level when the reset ends, by ideal sources. The pair then conducts through the cross PMOS into the held outputs.
- A 0 V source between the divider tap and the comparator's VMID pin is the noise input, so the figure is referred to VMID directly. At VBB it is 13/6 times larger.
- The output is the differential voltage of P1 and P2. The differential current in the two hold sources, which is the charge that integrates on the outputs, is analysed as a second output.
- The integration acts as a boxcar of length t_int, whose noise bandwidth is 1/(2 t_int). We take t_int as half the decision time, the other half being the tail turn-on, the regeneration and the latch, so the bandwidth is 1/(4 tdec). The same deck measures tdec first, with 1 mV at VMID and the latch starting in the opposite state, as the comparator bench does but from an ideal 1 ns CMPCK edge and without its search for the switching point.
- The noise is integrated from 1 kHz to that bandwidth. Slower noise drifts like an offset between decisions.

The body of res_xhigh_po is a voltage-dependent resistor, which ngspice treats as noiseless, so in the kit's divider only the unit heads make noise (vn_div_kit_uv_rms in the table, 10 to 14 uV). The bench therefore adds a copy of the divider at VMID with linear resistors of the unit's operating-point value (0.50 MOhm at tt, 0.57 MOhm at ss_cold, 0.42 MOhm at ff_hot), the same two MIMs and the 83 fF of VMID. Its corner is near 25 kHz, far below the bandwidth, so its noise is nearly the whole kT/C of VMID. VRN's replica has the same units and MIMs and is counted a second time:

    vn_in = sqrt(vn_P1P2^2 + 2 vn_div^2)

No simulation in this deck uses KLU, and no device in the comparator is a thick nfet_g5v0d10v5, so no contribution is negative. No device contribution read nan.

## Results

`signoff sim signoff/vbbgen.toml cmp_noise --corner C --samples 0` for C in tt, ss_cold and ff_hot. The comparator, the divider and the DEC load (inv_1) are simulated from their schematics.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| tdec_ns (1 mV at VMID) | 2.87 | 5.84 | 1.72 |
| noise bandwidth, 1/(4 tdec) (MHz) | 87 | 43 | 145 |
| itail_ua, start of integration | 25.6 | 9.1 | 52.2 |
| input pair, both devices (uV rms at VMID) | 118 | 109 | 140 |
| of which flicker | 17 | 17 | 18 |
| cross PMOS, both devices | 84 | 94 | 87 |
| divider at VMID, linear copy (vn_div_uv_rms) | 32 | 29 | 37 |
| divider at VMID, kit model (vn_div_kit_uv_rms) | 12 | 10 | 14 |
| **vn_in_uv_rms, at VMID, from P1 and P2** | **152** | **151** | **174** |
| vn_out_in_uv_rms, at VMID, from the hold currents | 128 | 117 | 150 |
| **vn_vbb_uv_rms, at VBB** | **330** | **326** | **376** |

The tdec figures lie within 0.2 ns of those that the comparator bench prints (2.61, 5.86 and 1.51 ns in Comparator and divider, section Results). The ideal CMPCK edge of this deck is slower than the clkbuf_1 output there.

The input pair dominates. On P1 and P2 the cross PMOS adds 84 to 94 uV, because their gates and drains are held. In the hold currents they nearly vanish, since the noise current of a cross PMOS returns through its own P node, and vn_out_in_uv_rms is close to the pair and the divider alone. We quote the P1/P2 figure, which is the larger.

## Against offset and the level window

The input pair's threshold sigma is 2.07 mV a device at VMID, and the offset sigma of the whole comparator with the divider is 6.9 mV at VBB (Comparator and divider, section Offset). The estimated noise of 0.33 to 0.38 mV rms at VBB is about 1/20 of that offset sigma. Six sigma of noise (2.3 mV at ff_hot) takes under 5 % of the 50 mV on either side of -0.70 V that the level rows allow, so noise does not limit the level.

## Assumptions

- The operating point is that of the first instant of integration. As the outputs rise, P1 and P2 follow them, and the pair, which already has only 0.33 to 0.35 V from source to drain (P1 at 0.69 to 0.72 V, tail at 1.03 to 1.05 V), loses gain. The noise of the regeneration and of the latch is not counted.
- The white part scales with the square root of the bandwidth, so taking t_int equal to tdec instead of half of it would lower the comparator's share by a factor of 1.4.
- The flicker share depends on the lower limit of 1 kHz. It is 17 uV of the pair's total at every corner.
- The divider's body noise comes from a linear copy, not from the kit's model, and its parasitic poly capacitance is left out, which matters only far above its 25 kHz corner.
