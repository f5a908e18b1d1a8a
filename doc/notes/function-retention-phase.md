# Retention phase of the whole sequence

## Failure

With the divider of 7 and 8 units (switching point -0.686 V) the row function_retention_pumps read 0 at tt: the whole sequence held no pump period between 6 and 22 us, where the row asks for at least one. `signoff sim -j 3 signoff/vbbgen.toml function --corner ff_hot,tt,ss_cold --samples 0`, all five cells extracted, the controller routed:

| Corner | VBB at READY (V) | Retention mean, 6 to 22 us (V) | Pump periods, 6 to 22 us |
|---|---|---|---|
| tt | -0.7271 | -0.7033 | 0 |
| ss_cold | -0.7076 | -0.6969 | 1 |
| ff_hot | -0.7231 | -0.7107 | 1 |

## Cause

The sequence wakes up in retention mode, and its pump-down ends 0.5 to 1.5 pump steps past the switching point (Pump-down overshoot at ff_hot). At tt READY rose with VBB at -0.727 V, 41 mV below the new switching point. In retention only the divider (0.17 uA from VREF), the 140 MOhm load and the junctions lift the well, about 1.8 mV/us on its 100 pF, so the well needs about 23 us to drift back to the switching point, longer than the 21 us from READY to the end of the phase at 22 us. With the old switching point at -0.70 V the drift was 14 mV shorter and the phase held a pump. The loop is not at fault: the level stayed inside its window throughout.

## Fix

The deck's retention phase now lasts to 30 us (MODE and the 20 uA load step at 30 us, the retention window 6 to 30 us, the fast-mode window 32 to 34 us, the deck 34 us). The row and its limit are unchanged, and so is the order of the phases. The longer deck costs more, so its step was set anew against a 0.1 ns reference run (Convergence of the top-level decks, function).

## Runs

The same command on the lengthened deck, before the CI run:

| Corner | VBB at READY (V) | Retention mean, 6 to 30 us (V) | Pump periods, 6 to 30 us | Fast mean, 32 to 34 us (V) | Level error (mV), limit 50 |
|---|---|---|---|---|---|
| tt | -0.7298 | -0.7047 | 1 | -0.6918 | 8.2 |
| ss_cold | -0.7082 | -0.6953 | 1 | -0.6854 | 14.6 |
| ff_hot | -0.7253 | -0.7047 | 1 | -0.6951 | 4.9 |

Each corner holds one retention pump, the least that the row asks for; when in the phase it falls was not read. The three runs took 1659 CPU seconds together, against 1726 for the 26 us deck at its old settings in the CI run of revision 54e2985.

## Retention deck

The CI run of revision 77afb4c failed one row for the same cause: retention_pump_periods read 0 at tt, ss_cold and ff_hot. The retention deck started the well at -0.675 V, 25 mV above the old switching point, so that its first retention pump fell near the middle of its 1 to 17 us window. With the switching point at -0.686 V that start lies only 11 mV above it, the wake-up ends 1 to 1.5 steps below it, and the drift back took longer than the window.

The start moves with the switching point. Copies of that run's run.sp with only the .ic line changed, each run once with ngspice at its corner (t_first is the first pump after 1 us):

| Start (V) | t_first tt (us) | t_first ss_cold (us) | t_first ff_hot (us) | Pump periods tt / ss_cold / ff_hot | vbb_mean_v tt (V) | idd_avg_ua tt |
|---|---|---|---|---|---|---|
| -0.675 (CI run) | none | none | none | 0 / 0 / 0 | | 1.531 |
| -0.668 | 16.2 | 13.8 | 16.2 | 1 / 1 / 1 | -0.7025 | 1.771 |
| -0.661 | 12.2 | 8.2 | 13.0 | 1 / 1 / 1 | -0.7032 | 1.772 |
| -0.655 | 9.0 | 5.0 and 13.8 | 10.6 | 1 / 2 / 1 | -0.7034 | 1.773 |

The deck now starts at -0.655 V, 31 mV above the switching point, where the first pump at tt falls nearest the middle of the window. The retention current with one pump in the window, 1.77 uA at tt, agrees with the model's 10 ms figure (1.756 uA at tt in the same CI run); the 1.531 uA of the failed run held no pump at all.

## CI run

The CI run of revision c4e4654 (`.ci/run` on a clean clone, all five cells extracted, the controller routed) read function_retention_pumps 1 / 1 / 1 and retention_pump_periods 1 / 2 / 1 at tt / ss_cold / ff_hot, a retention current of 1.773 uA at tt (model 1.756 uA) and a whole-sequence level error of 8.2 / 14.6 / 4.9 mV.
