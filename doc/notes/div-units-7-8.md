# Divider of 7 and 8 units

## Cause

With 6 units from VREF to VMID and 7 from VMID to VBB the comparator switches at VBB = -VREF x 7/6 = -0.700 V. The loop's mean level sits below the switching point by the charge in flight at each decision (the pump period that runs after the decision and the comparator's delay), so the mean sat below -0.70 V at every corner, most at ff_hot, where the pump's step is largest (ff_hot overshoot, Attempts 1 to 3). The level budget has no room for that offset.

## Fix

The divider gets 7 units above VMID and 8 below, so the switching point moves to -VREF x 8/7 = -0.686 V and the mean level lands near -0.70 V. The comparator's VRN replica follows it (Comparator replica for the 7 and 8 unit divider) and the model's ratio is 7/15.

| Part | 6 and 7 units | 7 and 8 units |
|---|---|---|
| upper string, VREF to VMID | XRU1 to XRU6 | XRU1 to XRU7 |
| lower string, VMID to VBB | XRL1 to XRL7 | XRL1 to XRL8 |
| total, VREF to VBB | 13 units, 6.5 MOhm | 15 units, 7.5 MOhm |
| XCU, four units | 16 x 15.32 um, 2.01 pF | unchanged |
| XCL, four units | 16 x 13.66 um, 1.79 pF | 16 x 14.02 um, 1.84 pF |
| VMID for a VBB step | 6/13 | 7/15 |

The current from VREF falls from 0.20 to 0.17 uA at VREF = 0.6 V with VBB at the switching point (1.30 V over 6.5 MOhm, 1.29 V over 7.5 MOhm).

XCL balances the two MIMs for the new ratio: C_L = 7/8 x (C_U + C_VMID), with C_VMID the rest of VMID's capacitance (comparator gate, wiring and a share of the resistor bodies' capacitance to the substrate), 83 fF before and about 95 fF now. Scaling the old XCL by (7/8)/(6/7) = 49/48, as the comparator replica's note did on its copy, gives 4 x 16 x 13.95 um; the two more units of resistor body add about 12 fF on VMID, so the trim on the step bench with the comparator idle landed on 14.02 um.

## Layout

The row holds 17 units: a dummy, the 15 string units alternating L U L ... U L, and a dummy. The 7 upper units stand at the even places 2 to 14 and the 8 lower ones at the odd places 1 to 15, so both strings have their centroid on place 8, as on the comparator's replica row. The upper string enters at the bottom of place 2 (VREF, on metal 4 below the row), the lower string leaves at the top of place 1 (VBB, on metal 4 along the top of the row), and VMID is the top link between places 14 and 15. The MIM column is unchanged but for XCL's length.

The cell is 64.6 x 171.9 um, 11097 um^2 (vbb_div.area_um2 of the run below), against 62.2 x 171.9 um and 10695 um^2 before.

The planted fault divider_units exchanges the strings again (8 above, 7 below) in schematic and layout: the layout takes VMID from the bottom link between places 13 and 15 and runs it on metal 3 up to the VMID sheet. A scratch copy with the fault applied was built with `make build/layout/vbb_div.gds` and passed `signoff run signoff/vbb_core.toml --only drc,lvs` for vbb_div alone (no violation, 31 devices and 4 ports match). The fault itself was not run here.

## Runs

`make`, then `signoff run signoff/vbb_core.toml --only drc,lvs,pex -j 4`: all five cells have no violation and match, vbb_div with 31 devices and 4 ports, and its extraction gives 552.9 fF of wiring. The comparator in that run was the previous revision's (6 and 7 unit replica); the comparator of the replica note was signed off on its own.

`signoff sim -j 3 signoff/vbb_core.toml div div_step --corner tt,ss_cold,ff_hot --samples 0`, extracted, and the same with `--schematic`. The bench div now holds VBB at -8/7 VREF, the ideal switching point, so VMID's target is 0 V as before.

| Figure | tt sch / ext | ss_cold sch / ext | ff_hot sch / ext |
|---|---|---|---|
| vmid_mv (row core_div_vmid, limit +-2.3) | 0.108 / 0.109 | 0.108 / 0.109 | 0.108 / 0.109 |
| div_step settled_mv (7/15 of 50 mV is 23.33) | -23.329 / -23.328 | -23.327 / -23.325 | -23.329 / -23.329 |
| div_step step_ratio | 1.0029 / 0.99807 | 1.0047 / 1.0005 | 1.0014 / 0.99569 |
| step_err_50n_mv | -0.067 / 0.045 | -0.109 / -0.012 | -0.034 / 0.101 |
| step_err_1u_mv | 0.017 / 0.130 | 0.028 / 0.129 | -0.001 / 0.123 |

`signoff sim -j 3 signoff/vbb_core.toml div --corner tt,ss_cold,ff_hot` (row core_div_vmid_mismatch, 10 fixed seeds, extracted): -1.723 to 0.937 mV, sigma 0.81 mV, at every corner; the worst is sample 6 at -1.723 mV against the limit of 2.3 mV. The samples differ from the 6 and 7 unit ones (-0.640 to 1.766 mV) because two more units draw their own numbers. The row needed a reason of its own for the missing supply, as the nominal row has.

The extraction lowers the step ratio by 0.4 to 0.6 % against the schematic, 0.1 mV at VMID for a 50 mV step, against the 4 mV at VBB that the budget gives the residual kick. The trim is left on the extracted view, where the ratio is within 0.5 % of one at every corner.
