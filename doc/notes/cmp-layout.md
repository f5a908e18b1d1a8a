# Drawn comparator

This note describes the comparator with the replica of the 6 and 7 unit divider. The replica now has 7 and 8 units; Comparator replica for the 7 and 8 unit divider gives the changes and their runs. The logic rows, the places of the CMPCK and DEC pins and the wiring of the switching nets have changed again since; Comparator logic rows for decision energy describes them.

vbb_cmp is drawn by layout/vbb_cmp.tcl with the kit's generators for every transistor, resistor and MIM unit, and plain paint for wires, rails and the substrate ring. `make layout` writes build/layout/vbb_cmp.gds and `make layout-png` renders doc/img/vbb_cmp.png. The cell is judged in signoff/vbb_core.toml (DRC in the kit's KLayout deck and Magic, LVS with Magic and Netgen, capacitance-only extraction, the offset row) and simulated from its layout in signoff/vbbgen.toml.

## Floorplan

- The VRN replica stands at the right edge: 15 res_xhigh_po_0p69 units (l = 158.5 um, vertical, the generator's 1.17 um pitch) in the order D B A B A B A B A B A B A B D. The seven B units (the 7-unit string) take the odd places and the six A units the even ones, so both strings have their centroid on the middle unit. The dummies at the ends have both heads on VSS. The heads join on metal 2 at two levels above and below the row, so that the interleaved strings can cross.
- The four MIM units sit at the bottom left in two rows, bottom-plate via strips outwards and plain edges facing on the axis. Their bottom plates merge on metal 3 and go down to the ring; the top plates join on a metal 4 cross that runs up to the vrn spine.
- The transistors stand above the MIM units in five rows, bottom to top: NMOS logic (NAND latch pull-downs, tail NAND3 stack, clock inverter), PMOS logic, the core (both cross pairs, both resets and both output inverters), and two input pair rows. Every row has its sources and drains up and its gates down, and each meets the next in a channel of metal 3 tracks. Metal 2 stubs reach the tracks straight from the strips and gate pads, and metal 2 columns join a net's tracks across rows at the axis and at empty places of the PMOS logic row. Only VMID and vrn go out to spines.
- The core holds every device on out1 and out2, so those nets need two channels and a 4 um column on the axis. The core's NMOS and PMOS stand side by side; each device's ring has its own piece of rail with a stub to a VDD or VSS track.
- The tail never leaves the pair rows. A metal 3 strap of minimum width runs over the source strips of each pair row, and both straps end in the gap right of the last pair unit, where a metal 2 link joins them. The tail resistor XRT stands under that gap in the supply channel, so only tailr runs down to the tail switch in the PMOS logic row.

| Pin | Layer | Place |
|---|---|---|
| CMPCK | metal 3 | right end of the bottom channel |
| VMID | metal 2 | top of the left spine |
| DEC | metal 3 | left end of the low channel |
| VDD | metal 1 | left end of the first pair row's rail |
| VSS | metal 1 | substrate ring |

The inner nets ckb, tailg, tailr, p1, p2, out1, out2, setb, rstb, decb, na, nb, ng1, ng2 and vrn are labelled on their metal 3 tracks, and tail on the strap of the lower pair row. None of them is a port.

## Matching

- Input pair: 24 fingers of 1.335 x 0.5 um as twelve two-finger units that share their drain, six a side, in two rows in checkerboard order (A B A B A B over B A B A B A), with a dummy unit tied to VDD at each end of each row. Both centroids lie on the axis, and the mirror image of the array swaps A and B, so the p1 and p2 wiring are mirror images too.
- XMP1/XMP2, XMN1/XMN2, XMR1/XMR2 and the output inverters stand at equal distances either side of the axis, each source on its outer strip. The p1 and p2 columns run up from the cross PMOS sources through gaps in the pair rows.
- Tracks of the two sides lie in mirror order. out1 and out2 share one track height in each channel, each on its own side of the axis, and out2 crosses out1 on metal 4 (see cmp-layout-offset). The two pair channels take p1 and p2 in opposite order, and the tail strap crosses every p1 and p2 drain stub in the same way.
- XCRU and XCRL are drawn as two units each (16.54 x 30 um and 14.75 x 30 um), because the kit's generator draws at most 30 um a side. The schematic and the offset bench's VMID source use the same units. The divider's own MIMs (31.5 um) will meet the same limit.

Extracted wiring capacitance, `signoff extract signoff/vbb_core.toml vbb_cmp`, with the tail on tracks in two pair channels and a spine down to XRT beside the NMOS logic (before) and on its straps (now):

| Net | before, fF | now, fF |
|---|---|---|
| tail | 37.0 | 16.8 |
| tailr | 9.5 | 7.8 |
| p1, p2 | 14.4, 14.5 | 12.4, 12.4 |
| out1, out2 | 7.9, 8.1 | 7.9, 8.1 |
| setb, rstb | 12.3, 15.5 | 12.0, 15.1 |
| tailg | 14.3 | 13.9 |
| CMPCK, ckb | 10.4, 10.0 | 9.3, 9.6 |
| DEC, decb | 14.9, 12.5 | 14.6, 12.3 |
| VMID | 17.7 | 17.3 |

Most of what is left on the tail is its coupling to VDD (6.6 fF) and to p1 and p2 (2.9 fF each), which rise with it.

vrn reads 205 fF, of which about 190 fF is the MIM plates' own metal that Magic counts as wiring (see core-layout).

## Area

65.7 x 169.1 um, 11121 um^2 (vbb_cmp.area_um2). The replica row sets the height, and the transistor block above the MIM units leaves about 45 um of it unused.

## Runs

All on the extracted cell unless marked. The offset bench is benches/cmp_offset.spice: bisection on VMID over single decisions from the operating point, 13 steps over +-15 mV (4 uV), DEC read 24 ns after the clock edge just before CMPCK falls, with a copy of the VRN network as VMID's source. The 30 runs of the row take 5.1 CPU-minutes (2 min 41 s on two cores). Reading DEC 8 ns later over 15 steps from +-30 mV moved no worst sample by more than 1 uV, and a maximum time step of 0.4 ns in place of 0.1 ns moved the nominal switching point by 67 uV at tt, so the step stays at 0.1 ns.

`signoff run -j 2 signoff/vbb_core.toml`: SIGNOFF PASS (lock, drc, pex, lvs, spec and faults pass; lef, rebuilt and goals not applicable), 2 min 44 s and 5.3 CPU-minutes.

`signoff sim -j 2 signoff/vbb_core.toml cmp_offset` (row core_cmp_offset, 10 fixed seeds at each corner, limit 9.2 mV, set by the level budget's 20 mV of comparator mismatch at VBB, 20 x 6/13 at VMID):

| Corner | offset_mv, 10 samples | worst | tdec_ns | nominal offset_mv, tdec_ns |
|---|---|---|---|---|
| tt | -4.61 to 5.70 (sigma 3.48) | 5.70 | 5.60 to 5.85 | -0.71, 5.70 |
| ss_cold | -4.86 to 5.79 (sigma 3.40) | 5.79 | 13.6 to 14.9 | -0.63, 14.11 |
| ff_hot | -4.28 to 8.33 (sigma 4.20) | 8.33 | 3.09 to 3.32 | -1.04, 3.18 |

tdec_ns is the delay from CMPCK to DEC with 1 mV at VMID. On the schematic with its estimated wire loads it was 2.61, 5.86 and 1.51 ns (cmp-design), and on the schematic without wire loads (`--schematic --samples 0`) 2.61 ns and 0.04 mV at tt. The extracted comparator is 2 to 2.4 times slower (see cmp-layout-speed). At ss_cold DEC is final about 18 ns after CLK falls, against the 25 ns that the controller leaves before it samples DEC.

`signoff sim signoff/vbbgen.toml fast --corner tt --samples 0`: with `--schematic` (every block from its schematic), as configured (pump, ECG and comparator extracted), and with a copy of the configuration in which only the pump and ECG are extracted:

| Figure | schematic | pump, ECG extracted | pump, ECG, comparator extracted |
|---|---|---|---|
| vbb_mean_v | -0.7051 | -0.7049 | -0.7074 |
| vbb_ripple_mv | 44.29 | 38.42 | 36.40 |
| efficiency_pct | 45.94 | 43.87 | 40.62 |
| pump_periods | 34 | 31 | 32 |
| dead_time_ns | 0.786 | 0.550 | 0.622 |

The drawn comparator costs 3.3 points of efficiency at tt: the input power rose from 32.4 to 35.2 uW. `signoff sim signoff/vbbgen.toml cmp --corner X --samples 0` on the extracted comparator gave e_dec_pj 0.195 at tt and 0.250 at ff_hot, against 0.094 and 0.124 on the schematic (cmp-design). At 20 MHz and ff_hot that is 3.9 uA, against the 2 uA that the comparator was given in fast mode. The same runs gave tdec_ns 5.68 and 3.17, offset_mv at VBB -2.32 and -3.09, and dec_errors 0.

At ff_hot, where efficiency binds, `signoff sim signoff/vbbgen.toml fast --corner ff_hot --samples 0` as configured gave vbb_mean_v -0.7169, vbb_ripple_mv 58.0, efficiency_pct 36.9 (limit 35), pump_periods 30 and dead_time_ns 0.288.

`signoff sim signoff/vbbgen.toml cmp_noise --corner tt --samples 0` now fails on the extracted comparator: its decision-time measure runs out of its window, and its noise sums name the schematic's devices (xmi1, xmp1), which the extraction renumbers. With `--schematic` it runs as before (vn_in_uv_rms 159.8 at tt).

Not run: the fast bench at ss_cold, the other top-level benches on the drawn comparator, and the block bench at ss_cold.

## Tail straps

With the tail on straps over the pair rows the cell was run again on its extraction. The earlier figures in this section are from the cell with the tail spine.

| Run | Corner | tail spine | tail straps |
|---|---|---|---|
| `signoff sim signoff/vbbgen.toml cmp --samples 0`, e_dec_pj | tt | 0.195 | 0.188 |
| same | ff_hot | 0.250 | 0.242 |
| same, tdec_ns | tt, ff_hot | 5.68, 3.17 | 5.55, 3.10 |
| `signoff sim -j 1 signoff/vbbgen.toml fast --corner ff_hot --samples 0`, efficiency_pct | ff_hot | 34.76 | 35.24 |
| same, vbb_mean_v and vbb_ripple_mv | ff_hot | | -0.7234, 26.0 |

`signoff sim -j 1 signoff/vbb_core.toml cmp_offset` (10 fixed seeds a corner) gave -5.10 to 0.66 mV at tt, -4.86 to 0.58 mV at ss_cold and -6.59 to 0.80 mV at ff_hot, against the limit of 9.2 mV, with tdec_ns from 5.37 to 5.81, 13.1 to 14.5 and 2.98 to 3.22. `signoff run -j 2 signoff/vbb_core.toml` ended SIGNOFF PASS in 3 min 3 s.

Halving the tail's wiring saved only 4 % of the decision energy, because the tail swings far less than the full supply. The efficiency row at ff_hot is met by 0.24 points, not by the 0.5 points we want, and the decision energy is still about 45 % above its target of 0.13 pJ at tt. Most of the rest is on nets that swing the full supply in every decision (setb or rstb, tailg, ckb, one output, p1 and p2), each with 8 to 15 fF, mostly to VSS, VDD and its neighbours in the dense logic channels. The next step is to spread those channels and shorten the logic columns. Not run: the fast bench at tt and ss_cold, the block bench at ss_cold and the other top-level benches on this cell.

## Problems met

- The kit's MIM generator draws at most 30 um a side, so the 31.5 um units of the schematic could not be drawn. Each is now two units of the same area.
- Single-finger rings at 1.93 um pitch left their taps 0.18 um apart (difftap.3) and their contacts too close (licon.2). The rows now use 2.37 um, which also leaves room for a metal 1 bar from a source to its own ring.
- Dummies with their strips on the tail were not dropped by LVS (one extra pfet_01v8 with its gate on VDD). Every terminal of a dummy is now on VDD.
- A rail tie 0.3 um from a column shorted out1 and out2 to VSS on metal 2. Each core tie now takes the outer side of its device unless a column is there.
- Metal 3 tracks of 0.3 um with 0.34 um via pads failed m3.2 and met3.2 where two pads on one track stood less than 0.3 um apart, since the 0.02 um step between pad and track counts as a notch. The tracks stay 0.34 um wide, and only the tail straps, which carry no close pads, use 0.3 um.
