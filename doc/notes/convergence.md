# Convergence of the top-level decks

A transient figure of the sign-off counts only where the deck's settings give the same figure as a reference run with a 0.1 ns step: within 10 mV for a voltage and 1 % for a time, current or efficiency. We compared every top-level deck at tt, and the function deck at ff_hot as well. tools/reference.sh takes the run folder of a `signoff sim ... --samples 0` run, changes only the tran line (0.1 ns step, no maximum step, so ngspice never steps over 0.1 ns), keeps every option of the deck, and runs the bench's own post command on the result.

The comparisons ran on four states of the design, all with the routed controller:

- A: pump and ECG extracted, the other analog blocks from their schematics.
- B: A with the divider and the first compact clock driver drawn and extracted.
- C: all five analog cells drawn and extracted (the comparator and clock driver of this revision's first merge, before their wiring was cut down).
- D: all five analog cells as drawn now, with the divider and the comparator's replica of 7 and 8 units. The function, fast, pump-down and start-up decks were compared on it at tt and ff_hot (sections Whole sequence at 34 us and State D).

The comparator and clock driver were redrawn after the runs of state C to cut their wiring. On the cells as drawn now (state D) the function, fast, pump-down and start-up decks were compared again. The retention deck was compared again once its comparator clock rows came (section Retention deck at reltol=1e-4). The unregulated deck was not, and keeps the settings found on state C.

## Settings

| Deck | Solver | Step | Why |
|---|---|---|---|
| pumpdown | KLU, reltol=3e-4 | 0.5 ns, at most 5 ns | stress figure; 1e-4 before state D |
| startup | KLU, reltol=3e-4 | 0.5 ns, at most 5 ns | stress figure; 1e-4 before state D |
| retention | KLU, reltol=1e-4, mismatch samples 3e-4 | 0.5 ns, at most 5 ns | switching point, idle current and the comparator clock's edges; a sample is read for its level only; 3e-4 throughout before the comparator clock rows (section Retention deck at reltol=1e-4) |
| fast | KLU, default reltol | 0.5 ns | agrees as it was |
| function | KLU, reltol=1e-4 | 0.5 ns, at most 5 ns | 34 us since its retention phase grew; 3e-4, which agreed at ff_hot, read the retention current 1.1 % high at tt (section Retention deck at reltol=1e-4) |
| unregulated, unregulated_start | KLU, default reltol | 0.5 ns | agrees as it was |

## What failed at the old settings

- **Stress in start-up and pump-down.** At the default reltol the inner node of a series stack with both devices off drifts. In start-up (A, startmode 1) ng1 of the comparator's tail-gate stack rose to 1.84 V above VSS and xmg5 read 1.881 V from ng1 to setb. The reference reads 1.450 V on the pump's discharge PMOS (x20, ND to E). The same drift took the pump-down maximum to xmg4 at 1.616 V, where the reference reads 1.609 V on x20, so the figure agreed by chance and named the wrong device. Gear integration at the default reltol left the na node of the comparator's latch at 1.492 V.
- **Retention window.** With the well started at -0.70 V the wake-up pumped it to -0.748 V and the first retention pump came after the 18 us run at tt, so the window held none and the pump-period row failed. From -0.69 V the first pump came at 17.0 us, at the window's edge, where it fell in or out of the window on a fraction of a millivolt. The deck then started at -0.675 V and its first retention pump fell near 9.8 us. Since the switching point moved to -0.686 V it starts at -0.655 V, and the pump falls at 9.0 us (Retention phase of the whole sequence, section Retention deck).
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
| function | D | 3e-4, 5 ns | see Whole sequence at 34 us | | | |
| unregulated | C | default, 0.5 ns | vbb_ratio_pct | 97.928 | 97.930 | 0.002 % |

The references of the C rows keep reltol=1e-4, also where the deck runs at 3e-4 or the default, so each is at least as tight as the deck it checks. The references of the A and B rows marked "default reltol" kept the deck's default reltol.

The fast deck's dead_time_ns (0.73 against 0.81 ns in the reference, C) does not converge at 0.5 ns, because the event is shorter than the step. No row uses it. The dead time is judged on the clock driver's block bench (benches/clkdrv.spice), whose step is 0.05 ns.

## Whole sequence at 34 us

State D: all five cells extracted with the divider and the comparator's replica of 7 and 8 units (Divider of 7 and 8 units), the controller routed. The function deck's retention phase grew from 22 to 30 us (Retention phase of the whole sequence), and at its old settings (default reltol, 0.5 ns, no maximum step given, so ngspice keeps every step at 0.5 ns or less) the 34 us deck took 710 s. The deck's own run (`signoff sim -j 3 signoff/vbbgen.toml function --corner tt,ss_cold,ff_hot --samples 0`) and two other settings, each a copy of its run.sp with one line changed, were compared with one reference each at tt and ff_hot (`tools/reference.sh`, 0.1 ns step, reltol=3e-4 kept: 2484 s and 2368 s):

| Corner | Figure | Reference | default, 0.5 ns | default, 5 ns | 3e-4, 5 ns (deck) |
|---|---|---|---|---|---|
| tt | vbb_at_ready (V) | -0.7276 | -0.7271 | -0.7296 | -0.7298 |
| | vbb_ret (V) | -0.7055 | -0.7050 | -0.7102 | -0.7047 |
| | vbb_fast (V) | -0.6920 | -0.6925 | -0.6906 | -0.6918 |
| | droop_mv | 22.9 | 26.9 | 23.5 | 26.6 |
| | level_error_mv | 8.02 | 7.54 | 10.23 | 8.23 |
| | ret_pump_periods | 1 | 1 | 1 | 1 |
| ff_hot | vbb_at_ready (V) | -0.7232 | -0.7231 | -0.7256 | -0.7253 |
| | vbb_ret (V) | -0.7038 | -0.7085 | -0.7061 | -0.7047 |
| | vbb_fast (V) | -0.6978 | -0.7038 | -0.7105 | -0.6951 |
| | droop_mv | 35.2 | 34.8 | 33.1 | 33.2 |
| | level_error_mv | 3.84 | 8.50 | 10.54 | 4.88 |
| | ret_pump_periods | 1 | 2 | 1 | 1 |
| | seconds of one single-threaded run | 2368 to 2484 | 706 to 711 | 395 to 397 | about 550 |

The deck's setting, reltol=3e-4 with a 5 ns maximum step, agrees with the reference within 3.7 mV at both corners (droop_mv at tt) and counts the same retention pump. The default reltol with a 5 ns step misses at ff_hot by 12.7 mV on vbb_fast, and the old setting counts a second retention pump at ff_hot. The fast-mode mean over its 2 us window moves by up to 13 mV with the setting, because the decisions after the load step fall at other phases; the row takes the worst of the retention and fast errors against a 50 mV limit. The seconds were read with `time` while up to six other runs shared the machine; the deck's own three runs took 1659 CPU seconds together.

## State D

The CI run of revision 66f97de (state D) took 212 CPU-minutes, over the 200 that CI may use, with the decks as they stood. Its run folders were rerun with `tools/reference.sh` (0.1 ns step, the deck's reltol kept) and, for pump-down and start-up, once more with reltol=3e-4 in place of 1e-4 (a copy of run.sp with that line changed, ngspice alone, the bench's post command on the result). Start-up at tt is startmode 1 and at ff_hot startmode 0, the corners of the largest stress figure in that run. The fast deck was not changed; its reference checks it at the ff_hot corner where efficiency has least room.

| Deck | Corner | Figure | Reference | 1e-4 or as run (CI) | 3e-4 |
|---|---|---|---|---|---|
| pumpdown | tt | t_pumpdown_us | 0.77976 | 0.77884 (0.12 %) | 0.77838 (0.18 %) |
| | | vmax_thin_v | 1.6197 (x20) | 1.6198 (x20) | 1.6201 (x20) |
| pumpdown | ff_hot | t_pumpdown_us | 0.66097 | 0.65832 (0.40 %) | 0.65717 (0.57 %) |
| | | vmax_thin_v | 1.5875 (x20) | 1.5880 (x20) | 1.5885 (x20) |
| startup | tt | t_ready_us | 3.02182 | 3.02181 | 3.02184 |
| | | vbb_ready_v | -0.6831 | -0.6845 | -0.6852 |
| | | vmax_thin_v | 1.4582 (x20) | 1.4582 (x20) | 1.4587 (x20) |
| startup | ff_hot | t_ready_us | 2.77108 | 2.77108 | 2.77107 |
| | | vbb_ready_v | -0.7101 | -0.7113 | -0.7122 |
| | | vmax_thin_v | 1.5891 (x4) | 1.5888 (x4) | 1.5900 (x4) |
| fast | tt | vbb_mean_v | -0.6920 | -0.6929 | |
| | | vbb_ripple_mv | 37.8 | 42.7 | |
| | | efficiency_pct | 38.39 | 38.54 (0.4 %) | |
| fast | ff_hot | vbb_mean_v | -0.6976 | -0.7033 | |
| | | vbb_ripple_mv | 49.8 | 56.5 | |
| | | efficiency_pct | 35.10 | 35.30 (0.6 %) | |

reltol=3e-4 agrees with each reference within 2.1 mV and 0.6 %, and names the same device for each stress maximum. One run cost, at 3e-4 against the CI run's 1e-4, with up to eleven other simulations on the machine: start-up 127 against 181 s (ff_hot) and 164 against 199 s (tt), pump-down 105 against 129 s and 110 against 142 s. The references took 477 to 620 s. The model bench's transistor pump-down is the pump-down deck cut to 2.5 us, and follows its setting.

The fast deck agrees at both corners, but its efficiency at ff_hot lies 0.10 points above the 35 % limit in the reference and 0.30 points in the deck. Runs of the same ff_hot deck with a 5 ns maximum step read 35.50 % (default reltol) and 34.89 % (reltol=3e-4), so the setting of that row was left as it was and its figure has no room for a change of step.

## Kit cells extracted

Since every kit cell of the controller and of the benches' drivers is simulated from the kit's layout, extracted (Controller switching current with its cells extracted), the decks behind the rows that this moved were compared with a reference once more, on the controller with its switching cut and the comparator with its logic rows redrawn (revision 30c5eec). Each deck ran as `signoff sim signoff/vbbgen.toml BENCH --corner C --samples 0`, and its reference as `tools/reference.sh` on that run folder (0.1 ns step, the deck's reltol kept).

| Deck | Corner | Figure | Reference | Deck | Difference |
|---|---|---|---|---|---|
| fast | ff_hot | efficiency_pct | 35.926 | 36.139 | 0.6 % |
| | | vbb_mean_v | -0.6951 | -0.6970 | 1.9 mV |
| | | vbb_ripple_mv | 52.4 | 52.2 | 0.2 mV |
| retention | tt | idd_avg_ua | 2.3310 | 2.3424 | 0.5 % |
| | | vbb_mean_v | -0.7018 | -0.7005 | 1.3 mV |
| startup, startmode 0 | ss_cold | t_ready_us | 3.8308 | 3.8311 | 0.01 % |
| | | vbb_ready_v | -0.6795 | -0.6792 | 0.3 mV |
| | | vmax_thin_v | 1.3025 (x20) | 1.4134 (xctrl.x24) | 111 mV, see below |
| function | tt | ret_idd_worst_ua | 2.3285 | 2.3436 | 0.6 % |
| | | level_error_mv | 10.45 | 12.75 | 2.3 mV |
| | | vbb_at_ready (V) | -0.7278 | -0.7298 | 2.0 mV |
| | | droop_mv | 24.3 | 29.8 | 5.5 mV |

Every figure but one agrees within 1 % or 10 mV, and the retention pump counts agree (1 in each window). The exception is the stress maximum of the start-up in retention at ss_cold (run folder of the CI run of revision ba58833). There the deck's largest voltage lies between the inputs of the controller's pump latch gate, where decide overshoots the 1.1 V supply by 0.31 V for one step of about 1.4 ns during a runt of the ripple prescaler's decode. The reference has no such overshoot and reads its maximum on the pump's x20, as the deck does in every other start-up run. The deck's figure is 0.11 V high there, on the safe side of the row, whose worst figure (1.59 V at ff_hot) agreed with its reference in State D. The references took 552 s (fast), 2391 s (retention), 3607 s (function) and 420 s (start-up) of wall time, with up to ten other simulations on the machine. The efficiency at ff_hot has 0.93 points over its limit in the reference.

The extracted kit cells cost CPU time. The retention deck at tt took 238 s of user time as run, and 210 s with the same controller from the kit's bare cell netlists (copies of one run folder, ngspice alone on the machine, `/usr/bin/time`).

The CI machine's eight cores do not run eight simulations at full speed. Copies of the fast deck's run folder at tt (revision ba58833), started together and timed with `/usr/bin/time`, took these user seconds each:

| Runs at once | 1 | 4 | 5 | 6 | 8 |
|---|---|---|---|---|---|
| user s of each run | 79 and 109 | 105 to 109 | 115 to 125 | 125 to 127 | 149 to 153 |

The single runs came before and after the others and show how much the machine's speed itself drifts. The CI run of revision ba58833, with `signoff run` on all eight cores, took 217.3 CPU-minutes. With five at once and the retention and function decks at reltol=1e-4 the CI run of revision c6dc0b4 took 203.9, so `make signoff` now runs four simulations at once (SIGNOFF_JOBS), and the CI run of revision 01ed255 took 201.5, while its unchanged pump-down deck ran 29 % slower than in the run of c6dc0b4 (332 against 258 s).

## Retention deck at reltol=1e-4

The comparator clock rows (retention_cmpck_pulses and retention_cmpck_width) read CMPCK's edges from the retention deck. On the controller that decides on the count of 1 (revision 7f68bee), the deck's run folders from `signoff sim signoff/vbbgen.toml retention --corner C --samples 0` were rerun at three values of reltol, and `tools/reference.sh` ran each folder with a 0.1 ns step. The 2 uA rows are the rating run at ss_cold (`--at iload=2u`).

| Deck | Corner | Figure | Reference | reltol=3e-4 | 2e-4 | 1e-4 |
|---|---|---|---|---|---|---|
| retention | ss_cold | cmpck_min_ns | 21.370 | 20.985 | 20.508 | 21.359 |
| | | idd_avg_ua | 2.1181 | 2.1460 | 2.1055 | 2.1173 |
| | | vbb_mean_v | -0.6939 | -0.6938 | -0.6933 | -0.6939 |
| retention | tt | cmpck_min_ns | 24.356 | 24.327 | 24.363 | 24.357 |
| | | idd_avg_ua | 2.2418 | 2.2659 | 2.2376 | 2.2458 |
| | | vbb_mean_v | -0.7017 | -0.7004 | -0.7018 | -0.7018 |
| retention, 2 uA | ss_cold | cmpck_min_ns | 21.370 | 20.092 | 20.443 | 21.397 |
| | | idd_avg_ua | 4.7230 | 4.7484 | 4.7131 | 4.7217 |
| | | vbb_mean_v | -0.6873 | -0.6870 | -0.6870 | -0.6873 |

In the reference every frame's CMPCK pulse at ss_cold is 21.37 to 21.39 ns wide. At 3e-4 and 2e-4 the rising edge starts up to 1.3 ns late in single frames, with points about 1 ns apart on the edge, so the shortest pulse reads 0.4 to 1.3 ns short, and the supply current differs by up to 1.3 %. At 1e-4 every figure agrees within 0.2 % and 0.1 mV, and the retention deck now runs at reltol=1e-4 with its 5 ns maximum step. A 2 ns maximum step at 3e-4 read 20.47 ns at ss_cold, no better. One run took 185, 212 and 269 user seconds at tt and 193, 214 and 285 at ss_cold at 3e-4, 2e-4 and 1e-4, with up to eight other simulations on the machine. The references took 1092 s (ss_cold), 862 s (tt) and 841 s (2 uA) of wall time.

The mismatch samples at tt are read for their level only (level_retention_mismatch), which agrees within 1.3 mV at 3e-4 in every comparison above, so the deck sets reltol=3e-4 when the sign-off's mismatch switch (MC_MM_SWITCH) is on. The CI run of revision c6dc0b4, with every retention run at 1e-4 and the function deck at 1e-4, took 203.9 CPU-minutes, over the 200 that CI may use, and the ten samples took 3497 of the retention deck's 4659 s in the CI run of revision 01ed255. In the CI run of revision de6b6a2 the samples at 3e-4 took 2473 s, and their levels lay within 4.4 mV of those at 1e-4 in the run of 01ed255 (sample 2), inside the 10 mV to which a level must agree. The 0.1 ns reference of that CI run's sample 2 reads -0.6959 V, against -0.6931 V at 3e-4 (2.9 mV) and -0.6975 V at 1e-4 (1.5 mV); it took 1095 s of wall time.

The function deck at tt on the same revision read ret_idd_worst_ua 2.2646 at 3e-4 and 2.2437 at 1e-4, against 2.2394 in its reference, and level_error_mv 12.74 and 12.70 against 10.45. At 3e-4 the current differs by 1.1 %, so the function deck too now runs at reltol=1e-4. One run took 563 user seconds at 1e-4, and the reference 1766 s of wall time.

The fast deck at ff_hot and its reference on the same revision read the same figures as on revision 30c5eec above (efficiency 36.139 against 35.926 %), because in fast mode the new decode holds decide high as the old one did.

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

Seconds of each top-level bench in five CI runs (`.ci/run` on a clean clone, summed over each bench's run folders, every ngspice run single-threaded):

| Bench (runs) | 54e2985, 191.8 CPU-min | 66f97de, 212.0 CPU-min | c4e4654, 176.0 CPU-min | ba58833, 217.3 CPU-min | 87d8214, 141.3 CPU-min | c6dc0b4, 203.9 CPU-min | 01ed255, 201.5 CPU-min | de6b6a2, 175.6 CPU-min |
|---|---|---|---|---|---|---|---|---|
| retention (13) | 3432 | 3762 | 3366 | 4709 | 2934 | 4674 | 4659 | 3496 |
| function (3) | 1726 (26 us) | 2159 (34 us) | 1863 | 2001 | 1320 | 2510 | 2127 | 2204 |
| startup (12) | 2347 | 2615 | 1502 (3e-4) | 1943 | 1131 | 1514 | 1561 | 1352 |
| fast (13) | 1308 | 1420 | 1435 | 2129 | 1268 | 1359 | 1569 | 1413 |
| pumpdown (3) | 433 | 445 | 296 (3e-4) | 411 | 230 | 258 | 332 | 357 |
| unregulated (1) | 103 | 113 | 107 | 143 | 71 | 94 | 116 | 89 |

54e2985 (its run was of commit 27aa70d, which differs from it in documents only and is not in this history) had the divider of 6 and 7 units and the function deck of 26 us; 66f97de the divider of 7 and 8 units, the 34 us function deck and pump-down and start-up at reltol=1e-4; c4e4654 differs from 66f97de only in pump-down and start-up at reltol=3e-4. ba58833 and 87d8214 simulate every kit cell from its extracted layout and hold the reworked controller and comparator; ba58833 ran eight simulations at once, 87d8214 and c6dc0b4 five, 01ed255 and de6b6a2 four; c6dc0b4, 01ed255 and de6b6a2 run the retention and function decks at reltol=1e-4, and de6b6a2 the retention deck's mismatch samples at 3e-4; and every column sums the wall seconds of the runs, which eight at once stretch well beyond their CPU time. The same deck costs a few percent more or less from one run to the next with the load of the machine.

## Runs

Every run is `signoff sim -j 1 signoff/vbbgen.toml BENCH --corner tt --samples 0` (startup with `--at startmode=1 --at rstn_release=2u`), then `tools/reference.sh RUN_FOLDER OUT_FOLDER POST` with the bench's post command. The variants of a deck (reltol, step, method) are copies of the run folder's run.sp with one line changed, run with ngspice in the same way.
