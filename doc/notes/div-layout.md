# Divider layout

This note describes the divider of 6 and 7 units. It now has 7 and 8 units on a row of 17 places, with the same unit, column and routes; Divider of 7 and 8 units gives the changes and their runs.

vbb_div is drawn by layout/vbb_div.tcl with the kit's generators for the resistor row and every MIM unit, and plain paint for links, routes and the substrate ring. `make layout` writes build/layout/vbb_div.gds and `make layout-png` renders doc/img/vbb_div.png. The cell is judged in signoff/vbb_core.toml (DRC, LVS, capacitance-only extraction and the divider rows) and simulated from its extraction in signoff/vbbgen.toml.

## Floorplan

- One row of 15 vertical res_xhigh_po units, 0.69 x 158.5 um, drawn as one generator array at the generator's own 1.17 um pitch, so the implants of neighbouring units merge as in the kit's own arrays. The row is 162.7 um tall over its contact heads and sets the cell's height.
- The order along the row is D L U L U L U L U L U L U L D, with U the six upper units (VREF to VMID), L the seven lower units (VMID to VBB) and D a dummy. Both strings have their centroid on the middle position.
- Each string turns at alternate ends of the row. The upper links run on metal 2 over the contact pads, the lower links on metal 1 just beyond them, so the two strings cross without a jog. VREF leaves the top of the first upper unit, VBB the bottom of the last lower unit, and VMID is the top junction of the last upper and the first lower unit, next to the MIMs.
- Both dummies have both ends tied to the substrate ring on metal 1.
- The MIMs stand in one column 3.5 um right of the row, 16 units 16 um wide, two to a row with their bottom-plate via strips facing outwards. From the top: XCU (two rows), XCL (two rows), XCD (four rows), 2 um between groups. Each group's bottom plates are one metal 3 sheet. The top plates of XCU and XCL are one VMID sheet on metal 4 that no via strip crosses, and those of XCD one VREF sheet.
- VMID runs on metal 4 from the row's top junction to the top edge of its sheet, about 26 um. VREF runs on metal 3 across the top of the row into the XCU bottom plate, and on metal 4 down the right side from the XCU via strips into the XCD top plate. VBB runs on metal 4 along the bottom of the row and up the left side into the XCL via strips. The XCD bottom plates reach the ring through a metal 3 to metal 1 bar along the bottom edge.
- A p+ ring on VSS surrounds the cell.

| Port | Layer | Place |
|---|---|---|
| VREF | metal 3 | across the top of the row |
| VMID | metal 4 | above the MIM column |
| VBB | metal 4 | left of the MIM column, bottom |
| VSS | metal 1 | substrate ring, lower left |

No bench, test case or stress script probes a node inside vbb_div, so no inner net is labelled.

The capacitors are split into generator units (see Divider MIMs over the generator's size). The top plates sit on VMID (XCU, XCL) and VREF (XCD) as in the schematic, so every bottom plate is on a driven net (VREF, VBB) or on VSS.

## Matching

- All 13 units and the dummies are one array of one unit in one orientation, the unit of the comparator's VRN replica.
- Interleaving puts both strings' centroids on the same point, so a linear gradient of sheet resistance along the row leaves the 6:7 ratio unchanged. The dummies give the outer units the same neighbours as the inner ones.

## Area

62.24 x 171.85 um, 10695 um^2. The capm covers 4800 um^2 of it. The resistor row takes about 17 um of the width and the MIM column 36 um.

## Extracted capacitance

From `signoff extract signoff/vbb_core.toml vbb_div` (Magic, capacitance only), in fF:

| Net pair | fF | Mostly |
|---|---|---|
| VREF to VSS | 310.8 | metal 4 over metal 3 across XCD, XCU bottom plate |
| VMID to VREF | 97.5 | metal 4 over metal 3 across XCU |
| VMID to VBB | 85.7 | metal 4 over metal 3 across XCL |
| VBB to VSS | 33.7 | XCL bottom plate, VBB route |
| VMID to VSS | 4.3 | VMID route |

Magic counts the plates' own metals across each MIM, about 0.1 fF/um^2 of capm, as the pump's extraction does (Drawn core: pump and ECG, Extracted capacitance). These figures replace the schematic's estimates (14 and 12.5 fF of bottom plate, 5 fF on each port), which are gone from the schematic.

## Level at VMID

Row core_div_vmid, bench div (the divider alone, VREF at 0.6 V, VBB at -0.70 V, `op`), on the extracted cell. The limit is +-2.3 mV, because the budget gives the divider 5 mV at VBB, which is 2.3 mV at VMID.

The kit's res_xhigh_po has mismatch in ngspice: its body varies by 4.64 % over the square root of w l in um^2, 0.44 % for this unit, and its heads have a term of their own. That gives about 0.8 mV sigma at VMID, so the limit is near 2.9 sigma.

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| nominal (mV) | 0.111 | 0.111 | 0.111 |
| 10 fixed-seed samples (mV) | -0.640 to 1.766 | -0.640 to 1.766 | -0.640 to 1.766 |

The nominal row at three corners and the mismatch row at tt are from `signoff run signoff/vbb_core.toml --only spec`. The samples at ss_cold and ff_hot are from `signoff sim signoff/vbb_core.toml div --corner X`, and agree with tt to 0.1 uV. The worst sample is sample 1 at 1.766 mV, with a sample sigma of 0.63 mV. The schematic gives 0.110 mV nominal at tt, so the 0.11 mV offset is the kit model's and not the layout's.

## Step response

Bench div_step: VBB steps from -0.70 to -0.75 V in 1 ns, VREF is fed through 1 kOhm and the comparator sits idle on VMID (CMPCK low), as in the trim. The figures are the ratio of VMID's step 50 ns after the edge to its settled step (-23.07 mV, 6/13 of 50 mV), and VMID's distance from its settled value 50 ns and 1 us after the edge. Runs with `signoff sim signoff/vbb_core.toml div_step --corner X --samples 0`, with and without `--schematic`. The bench holds no row.

| Corner | Ratio sch / ext | At 50 ns (mV) sch / ext | At 1 us (mV) sch / ext |
|---|---|---|---|
| tt | 0.99997 / 0.99901 | 0.001 / 0.023 | 0.041 / 0.071 |
| ss_cold | 1.0015 / 1.0008 | -0.036 / -0.019 | 0.045 / 0.072 |
| ff_hot | 0.99881 / 0.99751 | 0.028 / 0.057 | 0.033 / 0.065 |

The MIM ratio holds with the drawn plates. The extraction moves the ratio by -0.07 to -0.13 %, 0.02 to 0.03 mV at VMID for the 50 mV step. That is about what VMID's own 4.3 fF to VSS gives, which the schematic's 5 fF estimate stood for before it was removed. The proportional plate coupling across XCU and XCL hardly moves the balance.

We propose to leave the trim as it is, because the shift is under 0.03 mV at VMID against the 4 mV at VBB that the budget gives the residual kick. If the schematic without estimates is to be the reference, 3.5 fF more on XCL (units 13.69 um long instead of 13.66) nulls the shift at tt. That is about two sigma of the four units' MIM mismatch (1.7 fF).

## Fast bench with the drawn divider

`signoff sim signoff/vbbgen.toml fast --corner tt`, pump and ECG extracted in both runs. Before: the divider from its schematic with the wire estimates. After: the divider extracted from this layout.

| Figure | Divider schematic | Divider extracted |
|---|---|---|
| vbb_mean_v (V) | -0.70497 | -0.70479 |
| vbb_ripple_mv | 37.84 | 37.87 |
| efficiency_pct | 43.60 | 43.57 |
| vbb_change_mv | -0.07 | -0.64 |
| dead_time_ns | 0.512 | 0.512 |
| pump_periods, window_us | 32, 4.45 | 32, 4.45 |
| level_fast_mismatch, 10 samples (V) | -0.71413 to -0.70046 | -0.72034 to -0.69733 |

Every row of the bench is met in both. The nominal figures move by less than 0.2 mV. The mismatch spread widens because the extracted netlist lists the divider's devices in another order, so the fixed seeds give every device a different draw, and the comparator's offset dominates that spread.

## Comparator bench with the drawn divider

`signoff sim signoff/vbbgen.toml cmp --corner tt --samples 0`, the comparator from its schematic, the divider extracted and, with `--schematic`, from its schematic without wire estimates.

| Figure | Divider schematic | Divider extracted |
|---|---|---|
| offset_mv | -0.537 | -0.338 |
| kick_vmid_fast_mv | 3.60 | 3.44 |
| kick_fast_mv | 0.750 | 0.729 |
| kick_mean_fast_mv | 0.012 | -0.076 |
| kick_ret_mv | 0.749 | 0.716 |
| tdec_ns | 2.614 | 2.614 |

VMID's larger extracted capacitance (the plate coupling across XCU and XCL) lowers the kick at VMID by 4 %, and the difference kick follows it. The comparator's VRN replica is still its schematic, so the two inputs no longer see exactly the same impedance until the comparator is drawn the same way.

## Not run

- The planted fault divider_units now exchanges the strings in the layout script as well, and its build remakes the layout. The patched schematic and layout were matched with `signoff extract` in a scratch copy. The fault itself was not run.
- The fast bench ran at tt only, and no other top-level bench was run with the drawn divider.
