# Drawn clock driver

vbb_clkdrv is drawn by layout/vbb_clkdrv.tcl in diffusion and poly, with the kit's generator for the thick replicas and the MIM units and the shared helpers of layout/draw.tcl. `make layout` writes build/layout/vbb_clkdrv.gds and `make layout-png` renders doc/img/vbb_clkdrv.png. It is judged with the other drawn cells by signoff/vbb_core.toml.

## Floorplan

The cell is 32.5 x 44.0 um (1431 um^2, 1962 um^2 in the column drawing) in three slabs stacked bottom up. Each slab holds a row of NMOS and a row of PMOS on either side of its channel, drawn directly in diffusion and poly rather than from the kit's device generator. The devices of a cell are abutted and share their source and drain, and neighbouring cells share their supply node where both rows agree. Every gate is a single poly line that crosses the channel from its NMOS to its PMOS and is contacted once, on its net's metal 3 track. Every other node that leaves its cell rises on metal 2 from the edge of its row to its track. Each row has one tap strip on its rail, and the supply nodes reach it on local interconnect.

| Slab | Rows | Cells, left to right |
|---|---|---|
| top | NMOS below, PMOS above | ra's MIM, ra's replica, the ra-side latch NAND, the input inverter, the rb-side latch NAND, rb's replica, rb's MIM |
| middle | PMOS below, NMOS above | P1's first stage, Q1's NAND, IA's NAND, IB's NAND, Q2's NAND, P2's first stage |
| bottom | NMOS below, PMOS above | P1's last two stages, Q1's inverters, the two low-sense inverters, Q2's inverters, P2's last two stages |

The middle slab is mirrored, so it shares the VDD tap strip and one n-well with the bottom slab and the VSS tap strip with the top slab. The thick-oxide replicas are the only devices from the generator. Each keeps its own guard ring, 1 um clear of thin diffusion, and the VSS tap strip stops short of it, so the thin NMOS sources beside it reach the rail on metal 1. A net that has devices in more than one slab rises on metal 4 from track to track, at the place that lengthens its tracks least.

We assume the driver sits above the ECG, which sits on the pump's top edge. Its outputs therefore leave through the bottom edge on metal 4 in the order of their loads below: P1 and P2 at the drains of their last stages at the two ends, Q1 and Q2 at theirs, IA and IB near the ECG's axis from the NAND gates in the middle slab. PCK enters through the top edge on metal 4.

| Pin | Layer | Edge |
|---|---|---|
| P1, Q1, IA | metal 4 | bottom, left half |
| IB, Q2, P2 | metal 4 | bottom, right half |
| PCK | metal 4 | top |
| VDD | metal 1 | top rail, with a metal 2 strap at the left edge |
| VSS | metal 1 | substrate ring |

Every inner net with a track (pb ra rb pd pdb a1 a2 b1 b2 q1n q1m q2n q2m p1lo p2lo) is labelled once on metal 3, and the series nodes of the NAND gates (nl1 nl2 nq1 nq2 nia nib) on metal 1 at their diffusion contact, because tools/stress.py saves every net that a thin device touches. A p+ ring on VSS runs around the cell.

## Replica loads

The 7 fF loads of the dead-time replicas are cap_mim_m3_1 units of the generator's least size (2 x 2 um, 9.5 fF at tt, 11.7 fF with high capacitance, 7.4 fF with low). They stand at the two ends of the top slab beside their replicas, bottom plate on the VSS rail, and the tracks of that slab start high enough to keep the kit's MIM spacings (capm.2b_a, capm.11). The drawn replica nodes carry 5.3 fF (ra) and 4.6 fF (rb) of wiring, against 7.6 and 5.8 fF in the column drawing. A MIM varies with the capacitance corner while the ECG's pull-down load does not, so the replica delay moves by about 20 % more between corners than the schematic's.

## Wiring

Extracted wiring per net in fF, to the supplies and to other nets together:

| Net | First drawing | Columns | Rows |
|---|---|---|---|
| PCK | 20.1 | 17.5 | 12.0 |
| pd | 23.8 | 17.6 | 11.7 |
| pb | 18.8 | 15.9 | 11.3 |
| pdb | 17.4 | 14.9 | 9.0 |
| q1n, q2n | | | 10.8, 8.5 |
| p1lo, p2lo | 16.1, 14.8 | 7.8, 7.4 | 6.2, 6.3 |
| ra, rb | 11.1, 10.9 | 7.6, 5.8 | 5.3, 4.6 |
| a1, b1 | 4.8, 5.8 | 6.3, 6.1 | 4.5, 5.7 |

The rows took about a third off the long nets, not the few fF a net that the schematic assumes. What is left is mostly metal: PCK has 5.0 fF to VSS, about half of it on its metal 4 line from the top edge through all three slabs, and 2.7 fF to pd along their tracks. Each gate now adds only its poly across the channel and one contact. Shorter metal 4 (PCK entering beside the top slab's inverter rather than crossing the cell) and tracks of the latch nets kept apart would be the next steps. They were not tried.

## Sizes

The input inverter (0.42 / 1 um), the latch (0.42 / 0.84 um) and the first stages (0.42 / 0.8 um) are back to the schematic's. The replica was first drawn at the schematic's 0.42 um too, with these results (extracted, ss_cold):

| Replica | IA to P2 (ns) | Pump current (uA) | Efficiency at ff_hot (%) |
|---|---|---|---|
| 0.42 um | 8.79 | 23.11 | 35.75 |
| 1.5 um | 6.34 | 26.92 | 35.48 |

The 0.42 um replica missed core_pump_current, so the drawn replica is 1.5 um, about 1.5 times the schematic's pull-down per fF of load as in the column drawing. The reason for each size stands beside the device in circuits/vbb_clkdrv.spice.

## Runs

`signoff run -j 2 signoff/vbb_core.toml` ends SIGNOFF PASS: DRC clean in KLayout and Magic, LVS matched on all five cells, every row met. All figures below are with every drawn cell extracted and without mismatch.

The dead-time bench (benches/clkdrv.spice) drives the extracted ECG and pump from the driver for six pump periods. The dead time runs from IA or IB rising through half VDD to the flying cap that it guards leaving 10 % of VDD (IA to P2, IB to P1). The fall is the time from the same input edge to NA or NB within 10 % of VDD of its latch node.

| Corner | IA to P2 (ns) | IB to P1 (ns) | NA fall (ns) | NB fall (ns) | Margin (ns) |
|---|---|---|---|---|---|
| tt | 2.13 | 2.69 | 0.90 | 0.87 | 1.23 |
| ss_cold | 6.34 | 7.46 | 3.32 | 3.04 | 3.02 |
| ff_hot | 1.06 | 1.43 | 0.51 | 0.49 | 0.55 |

The column drawing read 1.97, 5.56 and 1.01 ns from IA to P2 at the three corners. The row clkdrv_dead_time (at least 3.5 ns, at ss_cold) takes its limit from the ECG pull-down's fall at ss_cold, and clkdrv_dead_margin (at least 0) holds the dead time against the fall of the same run at every corner.

The pump block bench, column drawing / rows:

| Corner | ipump_ua | supply_ratio | dead_time_ns | idle_na |
|---|---|---|---|---|
| tt | 53.75 / 53.45 | 1.276 / 1.259 | 1.09 / 1.22 | 0.028 / 0.028 |
| ss_cold | 28.02 / 26.92 | 1.531 / 1.518 | 2.86 / 3.49 | 0.0055 / 0.0056 |
| ff_hot | 63.46 / 63.41 | 1.256 / 1.229 | 0.50 / 0.53 | 4.67 / 4.67 |

The fast bench (`signoff sim -j 1 signoff/vbbgen.toml fast --corner CORNER --samples 0`) with all five cells extracted:

| Figure | tt, columns | tt, rows | ff_hot, columns | ff_hot, rows |
|---|---|---|---|---|
| vbb_mean_v (V) | | -0.7067 | | -0.7179 |
| vbb_ripple_mv | | 37.49 | | 55.37 |
| efficiency_pct | 38.2 | 39.06 | 34.76 | 35.48 |
| dead_time_ns | | 0.82 | | 0.23 |
| pump_periods | | 31 | | 27 |

The three rows of that bench (level_fast, ripple_fast, efficiency) are met at both corners. With the 0.42 um replica the ff_hot efficiency read 35.75 %.

## Open points

- The pump current at ss_cold is 26.9 uA, 1.1 uA below the column drawing's, because the latch and the first stages are back at the schematic's sizes and the dead time is 0.8 ns longer.
- The ff_hot efficiency is 35.48 %, just under the 35.5 % aimed for. A replica between 0.42 and 1.5 um trades the two against each other, and neither is met at both ends of the table above.
- The largest wiring left is metal: PCK's metal 4 line over the whole cell and the coupling between the latch nets' tracks.
- The widths were checked at the three corners, but not on mismatch samples.
