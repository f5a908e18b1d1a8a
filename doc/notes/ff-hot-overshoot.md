# Pump-down overshoot at ff_hot

With all five analog cells extracted, the CI run of revision 54e2985 (a run of commit 27aa70d, which differs from 54e2985 in documents only and is not in this history) read two rows wrong at ff_hot. The whole sequence set READY with VBB at -0.756 V, so its level error reads 999 mV, and the transistor pump-down of the model bench still sat at -0.753 V when its 2.5 us run ended, so the agreement row has no figure. The pump-down row itself was met at 3.55 us, but only because VBB climbed back into the window at 3.65 us.

## Cause

The comparator samples VMID as CLK falls. Each transfer of the pump settles with a time constant of 4 to 5 ns at ff_hot, so the sample sees a settled VBB, but the period's second half-transfer starts 1.6 ns later and is already committed. The decision then gates both halves of the next period. A decision taken just above the switching point therefore lets 1.5 steps through, and one taken just below it lets the half in flight through. A pump-down ends 0.5 to 1.5 steps past the switching point, depending on where the last sample falls, and in steady regulation the mean sits below the switching point by up to a step.

The pump-down deck at ff_hot (`signoff sim -j 1 signoff/vbbgen.toml pumpdown --corner ff_hot --samples 0`, core extracted) shows it around the last decisions:

| Sample at CLK fall (ns) | VBB (mV) | VMID (mV) | Decision |
|---|---|---|---|
| 795.5 | -671.3 | 15.19 | pump |
| 845.5 | -707.3 | -1.31 | pump, 0.02 mV above the switching point at -1.33 mV |
| 895.5 | -741.1 | -16.87 | stop, DEC falls 2.8 ns after CMPCK |
| lowest | -757.4 | | |

At 1.3 V one pumped period moves VBB by 34 to 38 mV near the level, so the worst pump-down ends about 55 mV below the switching point, which was at -0.703 V. The earlier revisions passed the row by the luck of phase. We ran the same deck with each new cell taken from its schematic in turn, and each change alone moved the last sample across the switching point:

| Cells extracted | VMID at the sample at 0.846 us (mV) | Decision | Lowest VBB (V) | t_pumpdown_us |
|---|---|---|---|---|
| all five | -1.31 | pump | -0.7574 | 3.547 |
| comparator from its schematic | -2.84 | stop | -0.7246 | 0.658 |
| divider from its schematic | not read | not read | not read | 3.697 |
| clock driver from its schematic | not read | not read | not read | 0.655 |

The regulated means of the same CI run show the same offset, below the switching point by about half a step: -0.723 V in fast mode at ff_hot, -0.709 V at tt and -0.701 V at ss_cold.

## Fixes weighed

- A later comparator clock, so that the sample follows the second half-transfer. That transfer takes about 20 ns to settle at ff_hot, and at ss_cold the comparator needs 18 ns of the 25 ns half period from CLK to DEC, so no delay fits both corners.
- A decision at each CLK edge, each gating the next half-transfer, which cuts the overshoot to one step. It needs a second comparator or one twice as fast, and the comparator's 1.98 uA at ff_hot would then cost about 2 points of fast-mode efficiency, which has 1.0 point to spare.
- A larger reservoir. Steps of 28 mV at 1.3 V need about 28 pF more on VBB, 29 % over the model's fitted 99.8 pF (7000 um^2 of stacked MIM). Pump-down and start-up slow down in proportion, and scaling the 2.98 us that the ss_cold start-up takes after its ramp puts it at about 5.8 us against its 6 us limit. This is an estimate, not a run.
- A switching point above the target. The decisions stay as they are and the whole spread of levels moves up, so that the regulated means centre on -0.70 V over the corners and the worst pump-down at 1.3 V ends inside the window.

## Attempts

1. The landed divider, 6 + 7 units, switching point -0.703 V at ff_hot: the CI run of 54e2985 above, level error 999 mV at ff_hot.
2. The switching point moved to -0.686 V by a lower reference, VREF = 0.58775 V = 0.6 V x (7/6) / (8/7), with the landed core extracted (`signoff sim -j 1 signoff/vbbgen.toml function --corner ff_hot --samples 0 --at vref=0.58775`, and the same for ss_cold and for the pump-down deck). This stands in for a divider ratio of 8/7 before any layout was drawn:

| Run | Landed, VREF 0.6 V | Switching point moved, VREF 0.58775 V |
|---|---|---|
| function, ff_hot: VBB at READY (V) | -0.7558 | -0.7230 |
| function, ff_hot: retention / fast mean (V) | -0.7274 / -0.7233 | -0.7099 / -0.7040 |
| function, ff_hot: level error (mV) | 999 | 9.9 |
| function, ss_cold: retention / fast mean (V) | not rerun | -0.6961 / -0.6860 |
| function, ss_cold: level error (mV) | 9.5 (CI run) | 14.0 |
| pump-down, ff_hot: lowest VBB (V), t_pumpdown_us | -0.7574, 3.547 | -0.7246, 0.658 |

3. The divider redrawn as 7 units from VREF to VMID and 8 from VMID to VBB, so that VMID crosses 0 V at VBB = -0.6 V x 8/7 = -0.6857 V, the comparator's VRN replica redrawn to match, and VREF back at 0.6 V (Divider of 7 and 8 units; Comparator replica for the 7 and 8 unit divider). All five cells extracted, the controller routed: `signoff sim -j 3 signoff/vbbgen.toml function --corner ff_hot,tt,ss_cold --samples 0` with the function deck as it stood (26 us, retention from READY to 22 us), `signoff sim -j 1 signoff/vbbgen.toml pumpdown --corner ff_hot --samples 0` and `signoff sim -j 2 signoff/vbbgen.toml model --corner ff_hot,tt --samples 0`:

| Run | ff_hot | tt | ss_cold |
|---|---|---|---|
| function: VBB at READY (V) | -0.7231 | -0.7271 | -0.7076 |
| function: retention / fast mean (V) | -0.7107 / -0.7038 | -0.7033 / -0.6916 | -0.6969 / -0.6866 |
| function: level error (mV), limit 50 | 10.7 | 8.4 | 13.4 |
| function: pump periods in the retention phase | 1 | 0 | 1 |
| pump-down: t_pumpdown_us, limit 4 | 0.658 | | |
| model: pump-down agreement (%), limit 15 | 2.58 | 2.72 | |

Both rows of signoff/pending are met at every corner run. The retention phase of the whole sequence at tt now held no pump, because the wake-up ends 41 mV below the new switching point and the well drifts back up at about 1.8 mV/us; the deck's retention phase was lengthened for it (Retention phase of the whole sequence). The CI run named in the datasheet gives the figures of the landing revision.

## What is left

The CI run of revision c4e4654 (`.ci/run` on a clean clone, all five cells extracted, the controller routed) met both rows at every corner: level error 8.2 / 14.6 / 4.9 mV at tt / ss_cold / ff_hot, pump-down agreement 2.78 / 2.13 / 2.76 %, pump-down 0.78 / 1.66 / 0.66 us.

The overshoot itself is unchanged: a pump-down still ends 0.5 to 1.5 steps below the switching point. In that run the pump-down decks reach their lowest VBB at -0.730 V (tt), -0.726 V (ff_hot) and -0.709 V (ss_cold). Comparator mismatch moves the switching point by up to 14 mV at VBB either way (the worst sample of the comparator's offset row, -6.52 mV at VMID, times 15/7), and no row runs a pump-down with mismatch; adding it to the tt figure gives about -0.744 V, an estimate that no run holds.
