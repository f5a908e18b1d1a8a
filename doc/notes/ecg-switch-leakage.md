# ECG pull-up switch leakage

The first start-up run at ff_hot in retention mode (`signoff sim signoff/vbbgen.toml startup --corner ff_hot`, startmode 0, schematic) gave 7.6 us against the 6 us row, with VBB inside the window the whole time. The latch condition failed: between pump periods ND drifted from -1.3 V to -0.64 V within 4 us.

The cause was the thin lvt pull-up switch of inverter B. With IB high it is off, but at ff_hot and 70 C a 1/0.35 um lvt PMOS leaks about 0.2 uA at VDD across it. The cascode, gated by NC at 0, passes that current to NB, and the on pull-down passes it on to ND, which only the 1 pF auxiliary capacitor holds.

We changed both switches to standard-Vt pfet_01v8 of 1/0.15 um. The leakage at ff_hot falls to 7.6 nA, and NA and NB still rise from 10 % to 90 % in 1.26 ns at ss_cold, against 0.91 ns with lvt (`signoff sim signoff/vbbgen.toml pumpblk --corner ss_cold`, schematic). The same start-up case then took 2.77 us, and 2.77 us again in the CI run.

The lvt discharge PMOS still leaks 0.28 uA from VSS into the resting branch at ff_hot, so VBB drifts about 7 mV/us in retention there instead of 3 mV/us. It is kept because its drive at ss_cold sets the residual, and the retention current row is judged at tt only.
