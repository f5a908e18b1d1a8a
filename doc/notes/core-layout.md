# Drawn core: pump and ECG

vbb_pump and vbb_ecg are drawn by two Magic scripts, layout/vbb_pump.tcl and layout/vbb_ecg.tcl, with the kit's device generators for every transistor and MIM unit and plain paint for wells, taps and wires. `make layout` writes build/layout/vbb_pump.gds and build/layout/vbb_ecg.gds, and `make layout-png` renders doc/img/vbb_pump.png and doc/img/vbb_ecg.png from them. The sizes sit at the top of each script. We changed each width in turn (flying, reservoir and auxiliary caps, every transistor) and Magic's DRC stayed clean. Since the reservoir was stacked, only a reservoir width of 24 um has been tried again (Magic and the KLayout deck clean). LVS was not run on those variants.

The cells are judged by signoff/vbb_core.toml (kind analog): DRC in the kit's KLayout deck and Magic, LVS with Magic and Netgen, capacitance-only extraction, and the pump block bench on the extracted cells at tt, ss_cold and ff_hot.

## Floorplan

Pump, mirrored about the vertical axis (E left, F right):

- The reservoir is a 4 x 3 array of stacked pairs at the bottom. Each cap_mim_m3_2 (xcs) lies exactly over its cap_mim_m3_1 (xcr), with the same 28.8 um plate and centre. The upper bottom plate merges with the lower top plate, and metal 4 is filled between the units, so VBB is one metal 4 sheet. The lower bottom plates merge into one VSS sheet on metal 3, tied to the substrate ring along the bottom edge.
- The lower units are turned by 90 degrees, so their via strips (VSS on metal 4) run between rows. The second and third rows share one strip, and metal 4 bridges carry VBB across it on the axis and at both outer edges. The bottom row's strip faces the substrate ring. Two units that share a strip are exact mirror images (the same turn, one of them flipped), so the cuts of both strips fall on the same places. The one-layer floorplan, where a via strip abutted the next unit's plain edge 0.22 um from its plate, leaves no room for this.
- The upper via strips (VBB on metal 5) run up the columns. The two inner columns share one on the axis, and the outer columns' face outwards. A strip's metal 5 needs 1.6 um from the VSS top plates (met5.2), so no VSS metal 5 can pass it. The top plates of each half are therefore one VSS sheet on metal 5 of their own, which goes down through a via4 bar onto a 1.18 um metal 4 landing over the bottom row's strip.
- The four flying units form one row above the reservoir, 1.5 um clear of its metal 4: CE2 CE1, the devices, CF1 CF2. The inner unit turns its plain edge to the devices and its bottom-plate via strip to the outer unit. The two bottom plates are merged on metal 3 (P1, P2). The two top plates are joined on metal 4 over the end of the via strip.
- The devices stand in the 10 um channel between CE1 and CF1. The transfer pair sits at the top edge, so NA and NB, which swing 2VDD, run 3 um to their pins. The discharge pair sits below it at the deep n-well spacing. Each pump node is one metal 2 line between the two drains, with a metal 4 tab into the inner top plate.
- VBB runs down the axis on metal 4 from the transfer sources into the reservoir's metal 4 sheet. The discharge sources and their n-well run down the axis on metal 2 to the reservoir's VSS sheet.

ECG, mirrored about the vertical axis (inverter A and xmlc left, B and xmld right):

- One thin-oxide row at the bottom holds the switches (one n-well on VDD) and, outside them, the high-Vt latch PMOS (n-wells on VSS).
- The deep n-well block above it holds the cascodes under the pull-downs. A cascode makes its n-well a thick-oxide well, which may hold no thin device (diff/tap.21), so the switches cannot share it.
- The auxiliary caps stand left and right, with their via strips facing outwards.
- Each half has five metal 2 lines (output, switch node, own latch node, input, other latch node). NC and ND cross on metal 3 between the thin row and the deep n-well, and tap their top plates on metal 4 there.

| Pin | Pump | ECG |
|---|---|---|
| NA NB NC ND | metal 2, top edge | metal 2 |
| P1 P2, Q1 Q2 | metal 3, bottom plates | metal 3, bottom plates |
| E F, IA IB | metal 2 | metal 2 |
| VBB | metal 4, axis | |
| VDD | metal 1, n-well ring | metal 1, axis |
| VSS | metal 1, substrate ring | metal 1, substrate ring |

mida and midb are labelled on their metal 2 lines.

## Wells and taps

- Each cell has its own deep n-well on VDD, with an n-well ring over its edge (1.03 um inside, 0.4 um outside) carrying an n+ tap ring on metal 1. A p+ ring on VSS runs around the whole cell.
- Pump: both transfer NMOS share one isolated p-well, with p+ guard rings on VBB. Their guard rings are 0.4 um apart on the axis, with diffusion and local interconnect filled between, because fully shared rings put the two sources' HV implants 0.66 um apart (hvntm.2). The discharge PMOS share one n-well on VSS, 4.5 um from the deep n-well.
- ECG: each pull-down has its own p-well hole, 1.5 um inside the deep n-well edge, with its guard ring tied to its source (NC, ND). The ring taps are thick-oxide n+ because the cascodes make the deep n-well's n-well a thick-oxide well. The switch n-well (VDD) and the latch n-wells (VSS) sit 4.5 um from the deep n-well and 1.3 um from each other.

## Areas

Figures from `signoff run signoff/vbb_core.toml`.

| Cell | Size (um) | Area (um^2) | Deep n-well (um^2) | Isolated p-well (um^2) |
|---|---|---|---|---|
| vbb_pump | 129.37 x 124.29 | 16079 | 75 | 42 (6.75 x 6.22) |
| vbb_ecg | 53.50 x 23.07 | 1234 | 148 | 2 x 23.3 (4.22 x 5.52) |

The MIM units cover 12900 um^2 of the pump, and the reservoir's 9950 um^2 of it twice. The units keep the generator's plate sizes. Plain edges keep 0.84 um between MIMs (in the flying row, 0.44 um between bottom plates). A shared lower via strip takes 3.16 um between the caps, and the shared upper one 4.8 um. The stack kept the cell's width and made it 2.16 um taller (15800 um^2 with one layer).

## Extracted capacitance

Wiring capacitance per net from `signoff extract signoff/vbb_core.toml vbb_pump vbb_ecg` (Magic, capacitance only), summed over all couplings except the MIM overlap below.

| Net | Pump (fF) | ECG (fF) | Largest parts |
|---|---|---|---|
| E, F | 9.8 | | VSS 5.2, VBB 3.2, ND or NC 0.75 |
| P1, P2 | 31.6 | | VSS 30.6, bottom plates to substrate |
| NA, NB | 1.3 | 1.2 | |
| NC, ND | 2.7 | 13.8 | ECG: VDD 4.8, VSS 3.7, IA or IB 1.7, ND to NC 1.4 |
| Q1, Q2 | | 8.4 | VSS 8.0 |
| IA, IB | | 4.1 | |
| mida, midb | | 2.0 | |

E and F, P1 and P2, NA and NB, NC and ND read the same to within 0.1 fF in each cell. The flying caps' bottom plates carry 32 fF each, mostly metal 3 to substrate, which no routing change can reduce. That is more than the 17 fF a flying cap estimated in vbbgen architecture, Budgets.

Magic also counts the plates' own metals across each MIM as wiring (metal 4 over metal 3 in a cap_mim_m3_1, metal 5 over metal 4 in a cap_mim_m3_2), although the MIM lies between them. This adds 133 fF from E to P1 and from F to P2 (4.5 % of each flying capacitor), 23 fF from NC to Q1 and from ND to Q2, and 1745 fF from VBB to VSS (921 fF with one layer). A separate Magic extraction (ext2spice, cthresh 0) of one stand-alone 28.8 um unit of each kind gives 72.9 fF for a cap_mim_m3_1 and 62.5 fF for a cap_mim_m3_2. So 1625 fF of the VBB to VSS figure lies inside the twelve pairs, and about 120 fF is wiring between them. signoff simulates this netlist as it is. In a separate ngspice run of signoff's tt deck (stacked layout) with these five capacitors removed, ipump_ua fell from 53.90 to 52.22 and supply_ratio rose from 1.183 to 1.189. So the extracted pump current reads about 3 % high.

## Pump block bench, schematic and extracted

`signoff sim signoff/vbb_core.toml pumpblk --corner X --samples 0` (both cells extracted from the stacked layout, the driver from its schematic). The schematic column is from an earlier run of `signoff sim signoff/vbbgen.toml pumpblk --corner X --samples 0`, made before that configuration took the drawn cells and before the reservoir was stacked. It was not run again.

| Corner | ipump_ua sch / ext | supply_ratio sch / ext | dead_time_ns sch / ext | idle_na sch / ext |
|---|---|---|---|---|
| tt | 53.32 / 53.90 | 1.126 / 1.183 | 1.04 / 0.91 | 0.028 / 0.028 |
| ss_cold | 31.88 / 30.87 | 1.199 / 1.293 | 2.73 / 2.23 | 0.0061 / 0.0057 |
| ff_hot | 61.31 / 63.48 | 1.123 / 1.173 | 0.50 / 0.46 | 4.71 / 4.72 |

The row core_pump_current (min 24 uA) holds at every corner. The supply ratio rises by 4 to 8 %. That is about what the extracted wiring above takes each period (about 180 fC at tt, 40 % of it on P1 and P2). The dead time shrinks by up to 0.5 ns (ss_cold), most likely because NA and NB reach their latch nodes later under the extracted load, which the driver's replica does not see.

Against the extracted one-layer layout (53.97, 30.92 and 63.55 uA, supply ratio 1.181, 1.290 and 1.171), ipump_ua fell by about 0.15 % and supply_ratio rose by 0.002 to 0.003 at each corner. That matches the slightly larger loads on E and P1 above. The bench holds VBB at -0.70 V through 100 Ohm, so it cannot show what the larger reservoir does to the ripple. The fast-mode ripple is a top-level figure and was not simulated for this note.

With the high-Vt ECG latch (see ecg-latch-leakage), the CI run of `signoff run signoff/vbb_core.toml` gave ipump_ua 53.88, 29.25 and 63.47, supply_ratio 1.183, 1.344 and 1.172, dead_time_ns 0.91, 1.98 and 0.45, and idle_na 0.028, 0.0057 and 4.67 at tt, ss_cold and ff_hot. The latch clamps its node more slowly at ss_cold, which costs 1.6 uA of pump current there.

The pump block bench gets the clock driver by including its schematic beside the wells file. A configuration that lists vbb_clkdrv as a cell drops that copy and supplies its own.

## Problems met

- Magic dropped four reservoir units with "would end up on top of an identical copy of itself". A move in two steps (east, then north) stopped on the unit below. We now place each instance with one `move to`.
- Tcl's `1 / 2` is 0, so the ECG devices of width 1 um were drawn 0.5 um from where the wiring expected them (contact, n-well and HV spacing errors). Every half is now taken as `/ 2.0`.
- With `botc 0` the generator moves the transistor inside its abutment box, and the gate wiring missed its pad (met1.2). We keep both gate contacts and grow the unused thin pads to the metal 1 minimum area (met1.6).
- The transfer guard rings were 0.6 um from the thin n-well ring (hvi.5 with nsd/psd.5 needs 0.825 um), so the ring moved to 0.9 um.
- Sharing the transfer guard rings exactly put the sources' HV implants 0.66 um apart (hvntm.2). Overlapping them partly put their contacts 0.03 um apart (licon.2). The rings are now 0.4 um apart, with diffusion and local interconnect filled between.
- Via stacks within 1.34 um of a MIM broke capm.11. Between the reservoir and the flying row there is no room for 2 x 1.34 um, so VBB and VSS change metal inside the device channel or on the reservoir's own plate.
- Tap-ring corners lacked 0.08 um of local interconnect over the contacts (li.5), and bars that ended on a tap's mcon lacked metal 1 around it (met1.4, met1.5). The ring is now 0.33 um wide, and the bars run past the tap.
- With the generator's defaults, a cap_mim_m3_2 exactly over a cap_mim_m3_1 puts the lower unit's own via strip (VSS, metal 4) 1.16 um from the capm2. On one such pair, Magic's cap2m.11 (metal 4 on another net within 1.34 um of capm2) gave 148 markers along the strip, while the KLayout deck (0.5 um) passed. The lower units are now drawn with the generator's end_spacing at 1.38, which puts the strip 1.34 um out.
- Turning the upper unit the same way as the lower one lays its metal 4 bottom plate (VBB) over the lower via strip. Both DRC decks pass that pair, and only LVS would see the short from VBB to VSS.
- VBB bridges 0.3 um from the VSS strips broke met4.5b (0.4 um beside metal 4 wider than 3 um). They now keep 0.4 um.
- LVS matched both cells once DRC was clean (32 devices in the pump). The planted fault (tests/faults/layout_dnw.patch, no deep n-well under the transfer NMOS) is caught by lvs: "the ports VBB and VSS are shorted (that net is the substrate's)". DRC stays clean under it.
