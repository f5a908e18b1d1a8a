# Convergence of the top-level decks

A transient figure of the sign-off counts only where the deck's settings give the same figure as a reference run with a 0.1 ns step: within 10 mV for a voltage and 1 % for a time, current or efficiency. We compared every top-level deck at tt. tools/reference.sh takes the run folder of a `signoff sim ... --samples 0` run, changes only the tran line (0.1 ns step, no maximum step, so ngspice never steps over 0.1 ns), keeps every option of the deck, and runs the bench's own post command on the result.

The comparisons ran on three states of the design, all with the routed controller:

- A: pump and ECG extracted, the other analog blocks from their schematics.
- B: A with the divider and the first compact clock driver drawn and extracted.
- C: all five analog cells drawn and extracted (the comparator and clock driver of this revision's first merge, before their wiring was cut down).

The comparator and clock driver were redrawn after these runs to cut their wiring, and no deck was compared again on the redrawn cells. Their settings are those found here.

## Settings

| Deck | Solver | Step | Why |
|---|---|---|---|
| pumpdown | KLU, reltol=1e-4 | 0.5 ns, at most 5 ns | stress figure |
| startup | KLU, reltol=1e-4 | 0.5 ns, at most 5 ns | stress figure |
| retention | KLU, reltol=3e-4 | 0.5 ns, at most 5 ns | switching point and idle current |
| fast | KLU, default reltol | 0.5 ns | agrees as it was |
| function | KLU, default reltol | 0.5 ns | agrees as it was |
| unregulated, unregulated_start | KLU, default reltol | 0.5 ns | agrees as it was |

## What failed at the old settings

- **Stress in start-up and pump-down.** At the default reltol the inner node of a series stack with both devices off drifts. In start-up (A, startmode 1) ng1 of the comparator's tail-gate stack rose to 1.84 V above VSS and xmg5 read 1.881 V from ng1 to setb. The reference reads 1.450 V on the pump's discharge PMOS (x20, ND to E). The same drift took the pump-down maximum to xmg4 at 1.616 V, where the reference reads 1.609 V on x20, so the figure agreed by chance and named the wrong device. Gear integration at the default reltol left the na node of the comparator's latch at 1.492 V.
- **Retention window.** With the well started at -0.70 V the wake-up pumped it to -0.748 V and the first retention pump came after the 18 us run at tt, so the window held none and the pump-period row failed. From -0.69 V the first pump came at 17.0 us, at the window's edge, where it fell in or out of the window on a fraction of a millivolt. The deck now starts at -0.675 V and its first retention pump falls near 9.8 us.
- **Retention.** At the default reltol and 0.5 ns (B) the comparator switched with VBB 3.4 mV shallower than in the reference, so the retention pump came 1.6 us earlier, and the idle supply current read 1.438 uA against 1.391 uA. The level agreed within 2.8 mV, but the supply current differed by 3.0 %. A 0.25 ns step at the default reltol still read 2.0 % high.

## Comparisons

Bench figures at the deck's settings against the reference at tt, startmode 1 and RSTN released at the end of the ramp for start-up.

| Deck | State | Settings | Figure | Deck | Reference | Difference |
|---|---|---|---|---|---|---|
| pumpdown | C | 1e-4, 5 ns | t_pumpdown_us | 0.77836 | 0.77914 | 0.10 % |
| | | | vmax_thin_v | 1.6212 (x20) | 1.6213 (x20) | 0.1 mV |
| pumpdown | A | default, 0.5 ns | vmax_thin_v | 1.6155 (xmg4) | 1.6090 (x20) | wrong device |
| startup | C | 1e-4, 5 ns | t_ready_us | 3.0718 | 3.0718 | 0.00 % |
| | | | vbb_ready_v | -0.7038 | -0.7024 | 1.4 mV |
| | | | vmax_thin_v | 1.4628 (xdrv.x23) | 1.4628 (xdrv.x23) | 0.0 mV |
| startup | A | default, 0.5 ns | vmax_thin_v | 1.8809 (xcmp.xmg5) | 1.4498 (x20) | 431 mV |
| startup | A | 1e-4, 0.5 ns | vmax_thin_v | 1.4497 | 1.4498 | 0.1 mV |
| startup | A | 1e-4, 5 ns | vmax_thin_v | 1.4498 | 1.4498 | 0.0 mV |
| retention | C | 3e-4, 5 ns | vbb_mean_v | -0.71540 | -0.71669 | 1.3 mV |
| | | | idd_avg_ua | 1.7805 | 1.7824 | 0.11 % |
| retention | C | 1e-4, 5 ns | idd_avg_ua | 1.7760 | 1.7824 | 0.36 % |
| retention | B | default, 0.5 ns | idd_avg_ua | 1.6859 | 1.6367 (default reltol) | 3.0 % |
| fast | C | default, 0.5 ns | vbb_mean_v | -0.70671 | -0.70765 | 0.9 mV |
| | | | vbb_ripple_mv | 37.69 | 37.62 | 0.1 mV |
| | | | efficiency_pct | 38.231 | 38.292 | 0.16 % |
| function | A | default, 0.5 ns | level_error_mv | 17.97 | 14.50 (default reltol) | 3.5 mV |
| unregulated | C | default, 0.5 ns | vbb_ratio_pct | 97.928 | 97.930 | 0.002 % |

The references of the C rows keep reltol=1e-4, also where the deck runs at 3e-4 or the default, so each is at least as tight as the deck it checks. The references of the A and B rows marked "default reltol" kept the deck's default reltol.

The fast deck's dead_time_ns (0.73 against 0.81 ns in the reference, C) does not converge at 0.5 ns, because the event is shorter than the step. No row uses it. The dead time is judged on the clock driver's block bench (benches/clkdrv.spice), whose step is 0.05 ns.

## Cost

CPU seconds of one run at tt on state C, with other simulations on the machine:

| Deck | Old settings | New settings |
|---|---|---|
| pumpdown | 181 (1e-4, 0.5 ns) | 130 |
| startup | 207 (1e-4, 0.5 ns) | 166 |
| retention | 472 (1e-4, 0.5 ns, state B) | 253 |
| fast | 105 | unchanged |
| unregulated | 90 | unchanged |

A 5 ns maximum step at reltol=1e-4 costs less than a 0.5 ns step, because in the quiet parts of a period the step grows. The note on the transient step (doc/notes/transient-step.md) had found the 5 ns step wrong only at the default reltol. reltol=1e-4 with 5 ns cost 188 s in the fast deck, where the pump runs nearly every period, against 105 s at the old settings with the same figures, so fast, function and unregulated keep the default reltol. A 20 ns maximum step (retention, B) cost the same as 5 ns. The fast deck has since been cut from 6 to 5 us (its window now ends at a burst between 4 and 5 us), with the same settings. unregulated_start, which `make sweeps` runs and no row uses, shares the unregulated deck's settings and was not compared.

## Runs

Every run is `signoff sim -j 1 signoff/vbbgen.toml BENCH --corner tt --samples 0` (startup with `--at startmode=1 --at rstn_release=2u`), then `tools/reference.sh RUN_FOLDER OUT_FOLDER POST` with the bench's post command. The variants of a deck (reltol, step, method) are copies of the run folder's run.sp with one line changed, run with ngspice in the same way.
