# Comparator logic rows for decision energy

The drawn comparator took 0.242 pJ a decision at ff_hot against 0.124 pJ on the schematic (cmp-layout, Tail straps). Most of the excess was the wiring of nets that swing the full supply in every decision. setb and rstb ran from the core down to the NMOS logic row through three channels. The NAND3 and the clock inverter had their PMOS and NMOS in different rows, so tailg and ckb each needed tracks in two channels and a column. The columns stood 0.44 um apart, and the setb column ran 26 um beside the DEC column. We redrew the logic in layout/vbb_cmp.tcl to shorten those nets. The schematic, the device sizes and the input pair, cross pairs, resets and replica are unchanged.

## Floorplan

The rows are now, bottom to top: the SR latch, the NAND3 with the clock inverter, the core, and the two pair rows. The logic rows hold NMOS and PMOS side by side as the core does, each device with its own piece of rail and a tie to a VSS or VDD track.

- The output inverters are flipped. Their gates take out1 or out2 from the supply channel, and their drains go down into the channel under the core. The inverter of out1 (rstb) now stands on the left and that of out2 (setb) on the right, because out1 lies on the left of the supply channel. Both stay at their old distances from the axis.
- The NAND3 and the clock inverter stand in one row with their gates down and drains up. tailg and ckb therefore have one track each, in the channel under the core, where the reset gates and the tail switch take them. setb and rstb come down to the NAND3 and latch inputs through one short column each.
- The latch devices are flipped, so their gates meet setb and rstb on the same tracks as the NAND3 below the NAND3 row. DEC and decb join their drains in the bottom channel and cross to the other half's gates through one column each.
- The tail switch (both halves of XMT) moved into the core row at its right end, right under XRT. tailr is now a short track in the supply channel. The two halves and xms1p stand closer than the n-well spacing, so one extra n-well covers them.
- The bottom and low channels use a track pitch of 0.7 um. The channel under the core keeps 0.9 um, because at 0.7 um the nominal offset went from -0.53 to -0.84 mV at tt.
- The tie of each logic device picks the side of its ring that keeps 0.5 um from every other stub in its channel.

The pins keep their layers. CMPCK is now at the right end of the low channel and DEC at the left end of the same channel, at the ends of their own tracks. The cell's size is unchanged (11517 um^2).

## Results

All figures are from the extracted cell. Before is the head of main (fb12dda), after is the branch cmp-energy, both in the same checkout. Wiring is the sum of the Cw lines of each net in `signoff extract signoff/vbb_core.toml vbb_cmp` (build/extracted/vbb_cmp.spice).

| Net | before, fF | after, fF |
|---|---|---|
| setb, rstb | 12.0, 15.1 | 8.9, 9.2 |
| tailg | 13.9 | 9.5 |
| ckb | 9.6 | 6.2 |
| CMPCK | 9.3 | 8.2 |
| out1, out2 | 7.9, 8.1 | 6.9, 7.2 |
| p1, p2 | 12.4, 12.4 | 12.2, 12.2 |
| tail | 16.9 | 16.8 |
| tailr | 7.8 | 2.8 |
| DEC, decb | 14.6, 12.3 | 7.3, 7.4 |
| ng1, ng2 | 2.0, 1.8 | 3.4, 2.8 |
| na, nb | 1.4, 1.2 | 2.0, 2.2 |
| VMID | 17.3 | 17.3 |

ng1 and ng2 grew because the NAND3 stack now crosses from the rstb half to the setb half. They swing less than the full supply, and only in part of the decisions.

`signoff sim -j 2 signoff/vbbgen.toml cmp --corner tt,ss_cold,ff_hot --samples 0`:

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| e_dec_pj | 0.188 | 0.156 | 0.141 | 0.114 | 0.242 | 0.202 |
| tdec_ns | 5.55 | 4.63 | 13.83 | 11.41 | 3.10 | 2.58 |
| offset_mv (at VBB) | -2.27 | -1.67 | -1.63 | -1.39 | -2.82 | -1.77 |
| kick_fast_mv | 0.79 | 0.80 | 0.59 | 0.55 | 0.97 | 1.13 |
| kick_vmid_fast_mv | 4.90 | 4.63 | 2.95 | 2.86 | 7.12 | 6.64 |
| idd_idle_na | 3.0 | 2.7 | 3.1 | 2.8 | 12.4 | 12.2 |
| dec_errors | 0 | 0 | 0 | 0 | 0 | 0 |

`signoff sim -j 2 signoff/vbb_core.toml cmp_offset --corner tt,ss_cold,ff_hot --samples 0` (nominal switching point at VMID):

| Corner | offset_mv before | offset_mv after | tdec_ns before | tdec_ns after |
|---|---|---|---|---|
| tt | -0.80 | -0.53 | 5.58 | 4.66 |
| ss_cold | -0.69 | -0.49 | 13.79 | 11.50 |
| ff_hot | -1.04 | -0.53 | 3.11 | 2.59 |

`signoff run -j 2 signoff/vbb_core.toml` on the branch ended SIGNOFF PASS (lock, drc, lvs, pex, spec and faults pass) in 2 min 42 s. Its row core_cmp_offset (10 fixed seeds a corner, limit 9.2 mV) gave -2.95 to 2.52 mV at tt (sigma 1.54), -3.06 to 2.34 mV at ss_cold (sigma 1.41) and -6.83 to 2.43 mV at ff_hot (sigma 2.39). The row was not rerun on the old layout in this work, and cmp-layout gives -6.59 mV as its worst value at ff_hot.

The decision energy fell by 17 % at ff_hot and tt, and the decision is 17 % faster at ss_cold, because out1 and out2 and the logic nets carry less. At ff_hot the kick between the inputs grew from 0.97 to 1.13 mV, within the 2 mV of the level budget, while the kick at VMID fell.

`signoff sim -j 1 signoff/vbbgen.toml fast --corner ff_hot --samples 0` on the branch (all five analog cells extracted, the controller's kit cells still from the kit's bare netlists) gave efficiency_pct 36.02 (limit 35), vbb_mean_v -0.701, vbb_ripple_mv 55.6, pump_periods 18 and dead_time_ns 0.132, in 2 min 51 s. cmp-layout gives 35.24 % for the old layout, with vbb_mean_v -0.7234 and 26.0 mV of ripple. That run was not repeated here, and its mean level and ripple differ from this one, so the difference of 0.8 points cannot be put down to the comparator alone.

We also tried a track pitch of 1.3 um in every channel on the old layout. Every switching net gained 0.4 to 1 fF, because the coupling to the neighbouring tracks turns into coupling to the substrate and the columns grow longer. Only shorter wires help.

## Not run

- The fast bench at tt and ss_cold, the fast bench at ff_hot on the old layout, and the other top-level benches on this layout.
- cmp_noise, which already failed on the extracted comparator (cmp-layout).
- The mismatch row on the old layout in this checkout.

The floorplan, pin table and wiring table in cmp-layout are those of the old logic rows, which this note replaces. With the controller's kit cells extracted and its switching cut, the efficiency at ff_hot reads 36.14 % with this layout and 35.29 % with the old one (Controller switching current with its cells extracted).
