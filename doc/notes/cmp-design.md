# Comparator and divider (vbb_cmp, vbb_div)

The divider sets VMID from VREF and VBB, and the comparator decides once per CMPCK pulse whether VMID is above VRN, which sits at 0 V behind a replica of the divider's source impedance. The decision is held on DEC by a NAND set-reset latch until the next pulse.

## Divider

vbb_div is a string of 13 res_xhigh_po units (w=0.69 um, l=158.5 um, 0.50 MOhm each), 6 from VREF to VMID and 7 from VMID to VBB. VMID is 0 V when VBB is -0.70 V with VREF at 0.60 V, and the string draws 0.2 uA from VREF.

- A MIM across each string keeps the divider fast: 2.00 pF across the upper string and 1.79 pF across the lower one. The lower value is 6/7 of the upper MIM plus the 83 fF that VMID has to ground, so a VBB step moves VMID by 6/13 of the step at once.
- A 6 pF MIM from VREF to VSS holds VREF during a comparator kick (see div-vref-kick).
- The MIM bottom plates sit on VREF and VBB and are carried as 0.7 % wire-load capacitors, since the kit's MIM model has none.

A -20 mV step on VBB, with the comparator idle, moved VMID to within 0.1 mV of its final value (-9.23 mV) from 30 ns after the step onwards, at tt and at ss_cold.

## Comparator

| Port | Function |
|---|---|
| CMPCK | evaluates on the rising edge, resets while low |
| VMID | divider tap |
| DEC | 1 when VMID is above VRN (VBB above -0.70 V, so pump), held between decisions |
| VDD, VSS | supply |

vbb_cmp is a StrongARM with a pfet_01v8 input pair (W=30 um, L=0.3 um, 9.0 um^2), a pfet_01v8_lvt and nfet_01v8_lvt cross-coupled pair, and reset switches on the outputs only. Two skewed inverters drive a NAND latch, and a NAND3 of CMPCK and both inverter outputs switches the tail off once the decision is made. VRN is made by 6 units in parallel with 7 units to VSS and the same two MIMs as the divider, so a kick lands on both inputs alike. Between decisions no path conducts from VDD to VSS.

## Results

`signoff sim signoff/vbbgen.toml cmp --corner CORNER` (schematic, CMPCK from a clkbuf_1, DEC into an inv_1, VREF through 1 kOhm):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset_mv (switching point, VBB from -0.70 V) | -0.64 | -0.48 | -0.72 |
| tdec_ns (1 mV at VMID) | 1.82 | 4.64 | 1.02 |
| kick_fast_mv (VMID - VRN) | 0.95 | 0.63 | 1.33 |
| kick_vmid_fast_mv | 4.79 | 2.70 | 7.66 |
| kick_mean_fast_mv | 0.003 | 0.005 | 0.008 |
| kick_ret_mv | 0.94 | 0.63 | 1.33 |
| kick_mean_ret_mv | 0.001 | 0.001 | 0.000 |
| idd_idle_na | 2.6 | 2.6 | 27.7 |
| e_dec_pj | 0.145 | 0.098 | 0.203 |
| dec_errors | 0 | 0 | 0 |

The bench was also run at the crossings of the corners. Every run made its decisions correctly (dec_errors = 0).

| Crossing | offset_mv | tdec_ns | e_dec_pj |
|---|---|---|---|
| ss_cold at 70 C | -0.56 | 2.93 | 0.128 |
| ff_hot at 1.1 V | -0.63 | 1.69 | 0.132 |
| ss devices, 1.1 V, 0 C, low resistors and capacitors | -0.50 | 4.64 | 0.098 |
| ff devices, 1.3 V, 70 C, high resistors and capacitors | -0.63 | 1.02 | 0.203 |

The first two were run by `signoff sim` with `--at`, the last two on a copy of the corner header with the passive corner swapped.

The mismatch offset was run outside the sign-off command, on a copy of the switching-point search with an ideal VREF and the kit's mismatch switch set, at tt, seeds 1 to 40. It gives a sigma of 5.8 mV at VBB (2.7 mV at VMID), divider units included.

## Open items

- The energy is about four times the 0.05 pJ a decision that the budget holds (see cmp-energy).
- The controller's CMPCK rises 3.8 ns after CLK falls at ss_cold. With tdec_ns of 4.6 ns, DEC is final 8.4 ns after the falling edge, so 16.6 ns remain before the next rising edge against the plan's budget of 17 ns. The whole circuit regulates at ss_cold in the CI run (fast, retention and function benches, schematic), so the shortfall is in the budget, not in a row.
- idd_idle_na is taken 400 to 800 ns after a decision and still falls with time there (2.3 nA to 1.7 nA in the core at tt), as the internal nodes discharge. The operating point with CMPCK low draws 0.2 nA at tt and 7 nA in the core at ff_hot.
