# Array model against 256 write transistors

The benches load VBB with benches/gaincell_array.spice: two nfet_01v8 leakage devices of 128 x 0.42/0.15 um each (one for each bit-line level), the array's p-well to deep n-well junction and an ideal 50 pF well. We compared it with the 16 x 16 array drawn out as 256 separate write transistors (benches/gaincell_array256.spice, written by tools/array256.py), even columns with the bit line at VDD and odd columns at 0, every gate and storage node at 0.

## Leakage and well capacitance

`signoff sim signoff/vbbgen.toml array_check --corner tt,ff_hot --samples 0` (benches/array_check.spice) drives both arrays from one VBB source, sweeps it from -1.0 to 0 V and reads the capacitance at -0.70 V from a 1 MHz AC run.

| Figure at VBB = -0.70 V | tt | ff_hot |
|---|---|---|
| leakage, two devices | 0.22 pA | 23.7 pA |
| leakage, 256 devices | 0.85 pA | 37.1 pA |
| well capacitance, two devices | 50.53 pF | 50.51 pF |
| well capacitance, 256 devices | 50.54 pF | 50.52 pF |

The separate devices carry more junction perimeter (pd of 1.42 um each, 182 um in all, against 112 um for the two wide devices), so they leak 36 % more at ff_hot. Both figures are below 0.1 % of the 20 uA fast-mode load and below 1 % of the 5 nA retention load, and the capacitance agrees within 0.03 %.

Note that the deck sets gmin to 1e-15. With ngspice's default of 1 pS across every junction, the 512 junctions of the separate array read 0.51 nA at tt (4 pA for the two-device model), which is the simulator's conductance and not the devices' leakage. The top-level benches keep the default gmin, which adds a few pA at VBB from the IP's own junctions and the two array devices.

## Pump-down

The pumpdown bench at ff_hot was run once with each array model from the same deck (schematic core of the commit that added this note, tran step 0.5 ns):

| Array model | t_pumpdown_us | CPU time |
|---|---|---|
| two devices | 0.996 | 70 s |
| 256 devices | 0.989 | 92 s |

The two-device model is kept in every bench.
