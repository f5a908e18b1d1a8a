# Comparator replica for the 7 and 8 unit divider

The comparator's second input VRN sits at 0 V behind a replica of the divider's Thevenin impedance seen from VMID, so that a kick lands on both inputs alike. The divider moves from 6 units above VMID and 7 below to 7 and 8, which puts the switching point at -VREF x 8/7 = -0.686 V. The loop's mean level sits below the switching point by the charge in flight at each decision, so the new ratio centres it on -0.70 V. The replica follows the divider:

| Part | 6 and 7 unit divider | 7 and 8 unit divider |
|---|---|---|
| strings from VRN to VSS (res_xhigh_po, w=0.69 l=158.5) | XRA1 to XRA6 parallel to XRB1 to XRB7 | XRA1 to XRA7 parallel to XRB1 to XRB8 |
| resistance, in units | 42/13 = 3.23 | 56/15 = 3.73 |
| XCRU, two units | 16.54 x 30 um | unchanged |
| XCRL, two units | 14.75 x 30 um | 15.06 x 30 um |

The divider's lower MIM grows from 4 x 16 x 13.66 to 4 x 16 x 13.95 um, by 49/48. With the kit's area and perimeter terms (2 fF/um^2 and 0.38 fF/um at tt), the two XCRL units of 15.06 um carry 0.7 % more than the divider's XCL, as the XCRU units do over XCU.

The offset bench's VMID source is a copy of the same network and changes with it. The comparator bench now checks VMID against (8 VREF + 7 VBB)/15, takes 15/7 as the VBB change for 1 mV at VMID, and measures offset_mv at VBB from the ideal switching point, -8/7 of the VREF source, searching 30 mV either side of it.

## Layout

The replica row holds 17 units in the order D B A B A ... A B D. The eight B units stand at the odd places and the seven A units at the even ones, so both strings have their centroid on place 8. The heads join on metal 2 at two levels above and below the row:

| End | Level 1 | Level 2 | To the ring |
|---|---|---|---|
| top | 1-2 (vrn), 4-6, 8-10, 12-14 | 3-5, 7-9, 11-13 | 0, 15, 16 |
| bottom | 1-3, 5-7, 9-11, 13-15 | 2-4, 6-8, 10-12 | 0, 14, 16 |

vrn still leaves the top heads of places 1 and 2 for its spine. The B string ends on the ring at the top of place 15 and the A string at the bottom of place 14, and the dummies at places 0 and 16 have both heads on the ring. The ring grows right by two unit pitches. The XCRL units grow 0.31 um outwards and stay inside the wider XCRU row. Ports, pins and the labelled inner nets are unchanged.

The cell is 68.1 x 169.1 um, 11517 um^2, against 65.7 x 169.1 um and 11121 um^2 before (vbb_cmp.area_um2 of the run below). Extracted wiring on vrn rose from 204.6 to 206.2 fF.

## Runs

`make build/layout/vbb_cmp.gds`, then `signoff run signoff/vbb_core.toml --only drc,lvs,pex -j 2 --out /tmp/wt-cmp-signoff`. vbb_cmp has no violation in the kit's KLayout deck or in Magic, LVS matches 49 devices and 5 ports, and extraction gives 449.4 fF of wiring. The other four cells were not built for this run, so their items failed for a missing GDS.

`signoff sim -j 2 signoff/vbb_core.toml cmp_offset --corner tt,ss_cold,ff_hot --samples 10` (row core_cmp_offset, extracted cell, each run with `--out` to a folder of its own), once on the previous revision and once on this one:

| Corner | offset_mv before | offset_mv after | tdec_ns before | tdec_ns after |
|---|---|---|---|---|
| tt | -5.10 to 0.66 (sigma 2.11) | -5.44 to 5.58 (sigma 3.33) | 5.37 to 5.81 | 5.40 to 5.68 |
| ss_cold | -4.86 to 0.58 (sigma 2.13) | -5.16 to 5.45 (sigma 3.21) | 13.13 to 14.50 | 13.19 to 14.39 |
| ff_hot | -6.59 to 0.80 (sigma 2.37) | -6.52 to 6.50 (sigma 3.67) | 2.98 to 3.22 | 3.03 to 3.17 |

Both runs meet the row. The worst sample is -6.59 mV (ff_hot, sample 9) before and -6.52 mV (ff_hot, sample 1) after, against the limit of 9.2 mV. The runs took 1 min 40 s and 1 min 45 s on two cores (3.1 and 3.4 CPU-minutes). The figures before equal those that the datasheet and Drawn comparator (section Tail straps) give.

The two sets of samples are not like for like. The offset bench and the extracted cell each gain two resistor units, which draw their own numbers, so every device listed after them gets other draws than before (see Forty fixed seeds do not resolve a small offset change). No sample keeps its value from one run to the other. The replica carries no current, so its own mismatch does not move VRN, and the same command with `--samples 0` gave the same switching point before and after: -0.80, -0.69 and -1.04 mV at tt, ss_cold and ff_hot, with tdec_ns 5.58, 13.79 and 3.11. From the device sensitivities and the kit's threshold sigma in Comparator and divider (section Offset, schematic at tt), leaving out the divider's share, the expected sigma is about 3.1 mV at VMID. The spread after lies nearer to that than the spread before.

The comparator bench needs the new divider. With the divider of this revision it stops at its operating-point check ("divider operating point off the 7:8 ratio"). On a copy of the project whose divider schematic has 7 and 8 units and XCL at 4 x 16 x 13.95 um, `signoff sim -j 2 signoff/vbbgen.toml cmp --corner tt,ss_cold,ff_hot --samples 0 --schematic` gave the figures below. The same command on the previous revision is beside them, where offset_mv is taken from -0.70 V.

| Figure | tt, 6 and 7 | tt, 7 and 8 | ss_cold, 6 and 7 | ss_cold, 7 and 8 | ff_hot, 6 and 7 | ff_hot, 7 and 8 |
|---|---|---|---|---|---|---|
| offset_mv, at VBB | -0.556 | -0.572 | -0.400 | -0.415 | -0.604 | -0.620 |
| tdec_ns | 2.33 | 2.33 | 5.14 | 5.14 | 1.34 | 1.34 |
| kick_fast_mv | 0.749 | 0.739 | 0.509 | 0.502 | 1.031 | 1.016 |
| kick_vmid_fast_mv | 3.49 | 3.46 | 2.16 | 2.14 | 5.10 | 5.05 |
| kick_mean_fast_mv | 0.019 | 0.019 | 0.005 | 0.005 | 0.031 | 0.031 |
| e_dec_pj | 0.082 | 0.082 | 0.058 | 0.058 | 0.109 | 0.109 |
| dec_errors | 0 | 0 | 0 | 0 | 0 | 0 |

Not run: the whole sign-off of vbb_core (spec rows and the fault), the comparator bench on the extracted cells, and the top-level benches with the new divider and replica.
