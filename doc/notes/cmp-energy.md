# Comparator energy above budget

The comparator takes 0.20 pJ a decision at ff_hot (1.3 V), 0.145 pJ at tt and 0.10 pJ at ss_cold, against about 0.05 pJ in the budget. At 20 MHz in fast mode this is 4 uW at ff_hot instead of 1 uW, and in retention at tt it is 0.15 uA instead of 0.05 uA.

Most of it is gate charge of the input pair. Each device has 9 um^2 of thin oxide (about 8 fF/um^2) for a 3 mV offset sigma, and its channel forms from threshold to nearly VDD in every decision. At ff_hot that alone is about 0.1 pJ. The rest is the P nodes, the outputs and the clock load.

These were tried:

| Change | Energy at ff_hot | tdec at ss_cold |
|---|---|---|
| tail switched off after the decision (kept) | -21 % | +0.3 ns |
| P1 and P2 not reset (kept) | -3 % | -0.2 ns |
| tail W=1.5 um instead of 4 um | -20 % | +2.6 ns |
| input L=0.5 um instead of 0.3 um, same area | -14 % | +1.2 ns |

The energies were taken from a short deck with two decisions at ff_hot and the decision times from a single decision at ss_cold, each change against the design of that moment.

No change that keeps both the offset and the decision time brings the figure near 0.05 pJ. The energy remains open, and the efficiency and retention budgets should carry the measured value.
