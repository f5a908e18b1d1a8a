# Drawn core: pump and ECG

vbb_pump and vbb_ecg are drawn by two Magic scripts, layout/vbb_pump.tcl and layout/vbb_ecg.tcl, with the kit's device generators for every transistor and MIM unit and plain paint for wells, taps and wires. `make layout` writes build/layout/vbb_pump.gds and build/layout/vbb_ecg.gds, and `make layout-png` renders doc/img/vbb_pump.png and doc/img/vbb_ecg.png from them. The sizes sit at the top of each script. We changed each width in turn (flying, reservoir and auxiliary caps, every transistor) and Magic's DRC stayed clean. LVS was not run on those variants.

The cells are judged by signoff/vbb_core.toml (kind analog): DRC in the kit's KLayout deck and Magic, LVS with Magic and Netgen, capacitance-only extraction, and the pump block bench on the extracted cells at tt, ss_cold and ff_hot.

## Floorplan

Pump, mirrored about the vertical axis (E left, F right):

- The twelve reservoir units form a 4 x 3 array at the bottom. Their bottom plates merge into one VSS sheet on metal 3, tied to the substrate ring along the bottom edge. Each column's top plates join on metal 4, and the columns meet on a VBB bus on metal 4 above the array.
- The four flying units form one row above the bus, 1.5 um clear of it: CE2 CE1, the devices, CF1 CF2. The inner unit turns its plain edge to the devices and its bottom-plate via strip to the outer unit. The two bottom plates are merged on metal 3 (P1, P2). The two top plates are joined on metal 4 over the end of the via strip.
- The devices stand in the 10 um channel between CE1 and CF1. The transfer pair sits at the top edge, so NA and NB, which swing 2VDD, run 3 um to their pins. The discharge pair sits below it at the deep n-well spacing. Each pump node is one metal 2 line between the two drains, with a metal 4 tab into the inner top plate.
- VBB runs down the axis on metal 4 from the transfer sources to the bus. The discharge sources and their n-well run down the axis on metal 2 to the reservoir's VSS sheet.

ECG, mirrored about the vertical axis (inverter A and xmlc left, B and xmld right):

- One thin-oxide row at the bottom holds the switches (one n-well on VDD) and, outside them, the latch PMOS (n-wells on VSS).
- The deep n-well block above it holds the cascodes under the pull-downs. A cascode makes its n-well a thick-oxide well, which may hold no thin device (diff/tap.21), so the switches cannot share it.
- The auxiliary caps stand left and right, with their via strips facing outwards.
- Each half has five metal 2 lines (output, switch node, own latch node, input, other latch node). NC and ND cross on metal 3 between the thin row and the deep n-well, and tap their top plates on metal 4 there.

| Pin | Pump | ECG |
|---|---|---|
| NA NB NC ND | metal 2, top edge | metal 2 |
| P1 P2, Q1 Q2 | metal 3, bottom plates | metal 3, bottom plates |
| E F, IA IB | metal 2 | metal 2 |
| VBB | metal 4, bus | |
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
| vbb_pump | 129.37 x 122.13 | 15800 | 75 | 42 (6.75 x 6.22) |
| vbb_ecg | 53.50 x 23.07 | 1234 | 148 | 2 x 23.3 (4.22 x 5.52) |

The MIM units cover 12900 um^2 of the pump. The units keep the generator's plate sizes. In the reservoir a via strip abuts the next unit's plain edge, and elsewhere neighbouring bottom plates keep 0.44 um (0.84 um between MIMs).

## Extracted capacitance

Wiring capacitance per net from `signoff extract signoff/vbb_core.toml vbb_pump vbb_ecg` (Magic, capacitance only), summed over all couplings except the MIM overlap below.

| Net | Pump (fF) | ECG (fF) | Largest parts |
|---|---|---|---|
| E, F | 9.0 | | VSS 4.7, VBB 2.9, ND or NC 0.75 |
| P1, P2 | 31.0 | | VSS 30.0, bottom plates to substrate |
| NA, NB | 1.3 | 1.2 | |
| NC, ND | 2.7 | 13.8 | ECG: VDD 4.8, VSS 3.7, IA or IB 1.7, ND to NC 1.4 |
| Q1, Q2 | | 8.4 | VSS 8.0 |
| IA, IB | | 4.1 | |
| mida, midb | | 2.0 | |

E and F, P1 and P2, NA and NB, NC and ND read the same to within 0.1 fF in each cell. The flying caps' bottom plates carry 31 fF each, mostly metal 3 to substrate, which no routing change can reduce. That is more than the 17 fF a flying cap estimated in vbbgen architecture, Budgets.

Magic also counts metal 4 over metal 3 across each MIM as wiring, although the MIM's own top plate lies between them. This adds 133 fF from E to P1 and from F to P2 (4.5 % of each flying capacitor), 23 fF from NC to Q1 and from ND to Q2, and 921 fF from VBB to VSS. signoff simulates this netlist as it is. In a hand run of signoff's tt deck with these five capacitors removed, ipump_ua fell from 53.97 to 52.29 and supply_ratio rose from 1.181 to 1.187. So the extracted pump current reads about 3 % high.

## Pump block bench, schematic and extracted

`signoff sim signoff/vbbgen.toml pumpblk --corner X --samples 0` (schematic) and `signoff sim signoff/vbb_core.toml pumpblk --corner X --samples 0` (both cells extracted, the driver from its schematic):

| Corner | ipump_ua sch / ext | supply_ratio sch / ext | dead_time_ns sch / ext | idle_na sch / ext |
|---|---|---|---|---|
| tt | 53.32 / 53.97 | 1.126 / 1.181 | 1.04 / 0.91 | 0.028 / 0.028 |
| ss_cold | 31.88 / 30.92 | 1.199 / 1.290 | 2.73 / 2.23 | 0.0061 / 0.0058 |
| ff_hot | 61.31 / 63.55 | 1.123 / 1.171 | 0.50 / 0.46 | 4.71 / 4.72 |

The row core_pump_current (min 24 uA) holds at every corner. The supply ratio rises by 4 to 8 %. That is about what the extracted wiring above takes each period (about 180 fC at tt, 40 % of it on P1 and P2). The dead time shrinks by up to 0.5 ns (ss_cold), most likely because NA and NB reach their latch nodes later under the extracted load, which the driver's replica does not see.

The pump block bench gets the clock driver by including its schematic beside the wells file. A configuration that lists vbb_clkdrv as a cell drops that copy and supplies its own.

## Problems met

- Magic dropped four reservoir units with "would end up on top of an identical copy of itself". A move in two steps (east, then north) stopped on the unit below. We now place each instance with one `move to`.
- Tcl's `1 / 2` is 0, so the ECG devices of width 1 um were drawn 0.5 um from where the wiring expected them (contact, n-well and HV spacing errors). Every half is now taken as `/ 2.0`.
- With `botc 0` the generator moves the transistor inside its abutment box, and the gate wiring missed its pad (met1.2). We keep both gate contacts and grow the unused thin pads to the metal 1 minimum area (met1.6).
- The transfer guard rings were 0.6 um from the thin n-well ring (hvi.5 with nsd/psd.5 needs 0.825 um), so the ring moved to 0.9 um.
- Sharing the transfer guard rings exactly put the sources' HV implants 0.66 um apart (hvntm.2). Overlapping them partly put their contacts 0.03 um apart (licon.2). The rings are now 0.4 um apart, with diffusion and local interconnect filled between.
- Via stacks within 1.34 um of a MIM broke capm.11. Between the reservoir and the flying row there is no room for 2 x 1.34 um, so VBB and VSS change metal inside the device channel or on the reservoir's own plate.
- Tap-ring corners lacked 0.08 um of local interconnect over the contacts (li.5), and bars that ended on a tap's mcon lacked metal 1 around it (met1.4, met1.5). The ring is now 0.33 um wide, and the bars run past the tap.
- LVS matched both cells once DRC was clean. The planted fault (tests/faults/layout_dnw.patch, no deep n-well under the transfer NMOS) is caught by lvs: "the ports VBB and VSS are shorted (that net is the substrate's)". DRC stays clean under it.
