# Wrong decisions in the bench at ff_hot

At ff_hot the retention runs of benches/cmp.spice decided the wrong way with VMID 2 mV from the switching point. The fast-mode runs at the same input decided correctly. The sign-off command runs ngspice with HSPICE compatibility (ngbehavior=hsa), and with the default reltol of 1e-3 and 0.5 ns steps the small differential built up during the integration phase was not resolved.

The deck now sets `.option reltol=1e-4`, and the retention runs use 0.2 ns steps. Every run starts the latch in the state opposite to the expected decision, and the bench prints dec_errors, the number of runs in which DEC did not change or did not hold until the next decision.

Scratch runs of this bench must use the same compatibility mode (a .spiceinit with `set ngbehavior=hsa`), or their figures differ from the sign-off ones.
