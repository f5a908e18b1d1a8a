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
