# Comparator and divider (vbb_cmp, vbb_div)

This note was written for the divider of 6 and 7 units. The divider and the replica now have 7 and 8 units (Divider of 7 and 8 units; Comparator replica for the 7 and 8 unit divider).

The divider sets VMID from VREF and VBB, and the comparator decides once per CMPCK pulse whether VMID is above VRN, which sits at 0 V behind a replica of the divider's source impedance. The decision is held on DEC by a NAND set-reset latch until the next pulse.

## Divider

vbb_div is a string of 13 res_xhigh_po units (w=0.69 um, l=158.5 um, 0.50 MOhm each), 6 from VREF to VMID and 7 from VMID to VBB. VMID is 0 V when VBB is -0.70 V with VREF at 0.60 V, and the string draws 0.2 uA from VREF.

- A MIM across each string keeps the divider fast: 2.00 pF across the upper string and 1.79 pF across the lower one. The lower value is 6/7 of the upper MIM plus the 83 fF that VMID has to ground, so a VBB step moves VMID by 6/13 of the step at once.
- A 6 pF MIM from VREF to VSS holds VREF during a comparator kick (see div-vref-kick).
- The MIM bottom plates sit on VREF and VBB and are carried as 0.7 % wire-load capacitors, since the kit's MIM model has none.

A -20 mV step on VBB, with the comparator idle, moved VMID to within 0.1 mV of its final value (-9.23 mV) from 30 ns after the step onwards, at tt and at ss_cold. With the present comparator, whose input pair is smaller, VMID was 0.05 mV (tt) and 0.08 mV (ss_cold) from -9.23 mV 30 ns after the step, against 0.03 and 0.07 mV with the landed one (short deck, schematic).

## Comparator

| Port | Function |
|---|---|
| CMPCK | evaluates on the rising edge, resets while low |
| VMID | divider tap |
| DEC | 1 when VMID is above VRN (VBB above -0.70 V, so pump), held between decisions |
| VDD, VSS | supply |

vbb_cmp is a StrongARM with a pfet_01v8 input pair (W=16 um, L=0.5 um in 12 fingers, 8.0 um^2), a pfet_01v8_lvt and nfet_01v8_lvt cross-coupled pair, and reset switches on the outputs only. The tail switch feeds the pair through a 3.9 kOhm res_high_po. Two skewed inverters drive a NAND latch, and a NAND3 of CMPCK and both inverter outputs switches the tail off once the decision is made. VRN is made by 6 units in parallel with 7 units to VSS and the same two MIMs as the divider, so a kick lands on both inputs alike. Between decisions no path conducts from VDD to VSS.

The input pair sets both the energy and the speed. With its gates at 0 V it runs in weak inversion at ss_cold (a few uA with the tail 70 mV below VDD, halving for every further 50 mV) and in strong inversion at ff_hot, where it would take hundreds of uA. The tail resistor costs little at ss_cold, where it drops about 40 mV, and at ff_hot it holds the tail down while the outputs regenerate, so less channel charge is pulled through the pair each decision (see cmp-energy).

| Device | Size | Reason |
|---|---|---|
| input pair | 16/0.5, 12 fingers | 2.07 mV threshold sigma a device; for its area L=0.5 keeps the width, and with it the drain and overlap capacitance, small, and narrow fingers conduct more in weak inversion in the kit's model |
| tail switch | 4/0.15 | near threshold at ss_cold |
| tail resistor | 3.9 kOhm (3.6 kOhm at ff_hot) | energy at ff_hot against tdec at ss_cold |
| cross PMOS | 1.5/0.35 lvt | their mismatch is stored on P1 and P2 (see cmp-latch-offset) and reaches the input at 1/26 |
| cross NMOS | 0.42/0.15 lvt | minimum, reaches the input at 1/160 |
| latch | 0.42 to 0.7 um | SETB and RSTB are recharged in every reset, and the latch was their largest load |

## Results

`signoff sim signoff/vbbgen.toml cmp --corner CORNER` (schematic, CMPCK from a clkbuf_1, DEC into an inv_1, VREF through 1 kOhm):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset_mv (switching point, VBB from -0.70 V) | -0.52 | -0.40 | -0.51 |
| tdec_ns (1 mV at VMID) | 2.61 | 5.86 | 1.51 |
| kick_fast_mv (VMID - VRN) | 0.74 | 0.51 | 0.99 |
| kick_vmid_fast_mv | 3.59 | 2.22 | 5.22 |
| kick_mean_fast_mv | 0.006 | 0.002 | 0.010 |
| kick_ret_mv | 0.74 | 0.51 | 0.98 |
| kick_mean_ret_mv | 0.001 | 0.001 | 0.001 |
| idd_idle_na | 1.4 | 1.5 | 11.4 |
| e_dec_pj | 0.094 | 0.068 | 0.124 |
| dec_errors | 0 | 0 | 0 |

At 20 MHz and ff_hot the comparator draws 0.124 pJ / 1.3 V x 20 MHz + 11 nA = 1.91 uA, against a budget of 2 uA. With CMPCK rising 3.8 ns after CLK falls at ss_cold, DEC is final 9.7 ns after the falling edge, and 15.3 ns remain before the next rising edge.

The bench was also run at the crossings of the corners. Every run made its decisions correctly (dec_errors = 0).

| Crossing | offset_mv | tdec_ns | e_dec_pj |
|---|---|---|---|
| ss_cold at 70 C | -0.45 | 3.98 | 0.084 |
| ff_hot at 1.1 V | -0.52 | 2.37 | 0.084 |
| ss devices, 1.1 V, 0 C, low resistors and capacitors | -0.42 | 5.62 | 0.069 |
| ff devices, 1.3 V, 70 C, high resistors and capacitors | -0.43 | 1.63 | 0.119 |

The first two were run by `signoff sim` with `--at temp=70` and `--at vdd=1.1`, the last two on a copy of the corner header with the passive corner swapped.

### Top level

| Run (schematic) | Figure | landed comparator | this comparator |
|---|---|---|---|
| `signoff sim signoff/vbbgen.toml fast --corner ff_hot --samples 0` | efficiency_pct | 36.3 | 36.7 |
| same | vbb_mean_v | -0.708 | -0.708 |
| `signoff sim signoff/vbbgen.toml retention --corner tt --samples 0` | idd_avg_ua (retention_current) | 1.75 | 1.70 |
| same | vbb_mean_v | -0.717 | -0.714 |
| `signoff sim -j 2 --samples 10 signoff/vbbgen.toml fast --corner tt` | vbb_mean_v, 10 mismatch samples | -0.717 to -0.695 | -0.714 to -0.697 |
| same, without mismatch | efficiency_pct | 41.3 | 42.4 |
| `signoff sim -j 2 --samples 10 signoff/vbbgen.toml retention --corner tt` | vbb_mean_v, 10 mismatch samples | -0.730 to -0.706 | -0.727 to -0.708 |

The landed figures are those of the last CI run. A copy of the fast deck at ff_hot with a zero-volt source in the comparator's supply gave 2.12 uA for this comparator and 3.09 uA for the landed one over the same 3 to 8 us window. In the loop the comparator costs more than the block bench predicts, for two reasons:

- A decision that changes DEC also charges DEC and the controller's input, about 20 fC more for a rising DEC. With this comparator the loop toggled DEC in 66 of 99 periods, against 40 with the landed one.
- A decision with less than 0.5 mV at VMID keeps the tail on longer and took 136 fC, against 98 fC above 5 mV.

The same run had 41 pump periods in the window against 40, so the efficiency gained 0.5 points instead of the 1.2 points that the comparator's 0.97 uA alone would give.

### Offset

The mismatch offset was run outside the sign-off command, on a copy of the switching-point search with an ideal VREF and the kit's mismatch switch set, at tt. Each run also printed the threshold differences of the input, cross PMOS and cross NMOS pairs and the divider's error at VMID, and a least-squares fit of the switching point on these four leaves 0.2 mV unexplained, so nothing else contributes. A sigma that does not depend on the draws follows from each device's sensitivity (a 10 mV source in series with its gate, no mismatch) times the kit's threshold sigma, with the divider's error taken from the runs (0.87 mV at VMID over 70 runs):

| Source, sigma at VBB | landed design | this design |
|---|---|---|
| input pair (sensitivity 1) | 6.0 mV | 6.3 mV |
| divider units | 1.9 mV | 1.9 mV |
| cross PMOS (1/19 landed, 1/26 now) | 1.5 mV | 1.7 mV |
| cross NMOS (1/140, 1/160) | 0.4 mV | 0.4 mV |
| total | 6.5 mV | 6.9 mV |

The sample sigma over fixed seeds depends on which draw lands on which device (see cmp-offset-sampling):

| Seeds | landed design | this design |
|---|---|---|
| 1 to 40 | 5.6 mV | 8.0 mV |
| 1 to 40, tail resistor listed after the cross pair, so that every other device keeps its draws | 5.6 mV | 6.2 mV |
| 1 to 200 | 5.7 mV | 7.1 mV |

The landed note gave 5.8 mV for seeds 1 to 40 from its own copy of the search.

### Start-up

A short deck held VBB at 0 V (VMID at 0.32 V, well above VRN) and gave four CMPCK pulses at VDD of 0.6 to 1.0 V, with the latch starting in either state, at tt and ss_cold (schematic, VREF 0.6 V). No run made a DEC = 0 decision, and RSTB never fell below 0.79 V.

| VDD | tt | ss_cold |
|---|---|---|
| 0.6 V, 0.7 V | no decision, DEC holds | no decision, DEC holds |
| 0.8 V | OUT2 rises to 0.64 V and SETB falls to 0.4 V, DEC holds | SETB falls to 0.18 V, DEC holds |
| 0.9 V, 1.0 V | DEC = 1 | DEC = 1 |

The landed comparator set DEC = 1 from 0.8 V at tt and from 1.0 V at ss_cold. Neither design makes a false DEC = 0 in this range, but both can hold a DEC = 0 from before the ramp, so the controller must not take a held DEC as a decision.

## Open items

- The energy is 0.124 pJ a decision at ff_hot on the schematic, against 0.13 pJ in the budget, so extraction must not add more than about 5 % (see cmp-energy). In the regulating loop at ff_hot the comparator drew 2.12 uA, above the 2 uA budget, because DEC toggled in two periods of three (see Top level).
- The controller's CMPCK rises 3.8 ns after CLK falls at ss_cold. With tdec_ns of 5.9 ns, DEC is final 9.7 ns after the falling edge, so 15.3 ns remain before the next rising edge against the plan's budget of 17 ns. The tail resistor trades this time for energy at ff_hot (see cmp-energy). The top-level benches at ss_cold were not rerun with this comparator.
- idd_idle_na is taken 400 to 800 ns after a decision and still falls with time there, as the internal nodes discharge. At ff_hot about half of it is leakage of the tail switch through the input pair and the rest leakage of the latch.
