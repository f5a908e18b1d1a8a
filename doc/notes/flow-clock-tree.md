# Clock-tree buffers in retention current

The benches first simulated the controller as Yosys maps it, before placement. The routed netlist (the flow's 6_final.v written as SPICE by `make routed`) held 11 clkbuf_1 where the mapped one held one, the comparator clock driver: the clock-tree step had built a two-level tree on each of CLK, ready_clk and a register branch of CLK, with the flow's buffer list narrowed to clkbuf_1. An earlier routed netlist, with the flow's default buffers, had ten clkbuf_8 and three dummy loads.

The CLK buffers toggle at 20 MHz in every mode. On the controller bench at tt (`signoff sim signoff/vbbgen.toml ctrl --corner tt`, retention frames, controller supply alone) the controller drew:

| Controller netlist | idd_ret_ua |
|---|---|
| Yosys, before placement | 1.257 |
| routed, clock tree of clkbuf_1 | 2.594 |
| routed, no clock tree | 1.428 |

The tree took 1.34 uA, close to half of the 3 uA retention budget. The block has 16 clock sinks within about 40 um, where the wires skew CLK by a few picoseconds, so it needs no tree. flow/pre_cts.tcl now tells the tree builder to skip CLK, ready_clk and count_clk. The routed design still has 0 route, DRC and antenna violations, setup slack 6.36 ns and hold slack 0.156 ns (fast corner), against 6.32 ns and 0.116 ns with the tree. The remaining 0.17 uA over the Yosys netlist comes from cells that timing repair upsized (nor4b_4, or2_2, and2_2).

On the top-level retention bench at tt (`signoff sim signoff/vbbgen.toml retention --corner tt --samples 0`, pump and ECG extracted, the other analog blocks from their schematics), the supply current over the window was:

| Controller netlist | Deck | idd_avg_ua | Pump periods in the window |
|---|---|---|---|
| Yosys | well from -0.70 V | 1.311 | 0 |
| routed, no clock tree | well from -0.70 V | 1.449 | 0 |
| routed, no clock tree | well from -0.69 V (the bench as committed) | 1.673 | 1 |

The last row holds one pump period, which the first two do not, so only the first two compare the netlists.

These runs used the earlier settings of their decks (0.5 ns step, default reltol) and were not compared with a 0.1 ns reference. At those settings the retention bench's idle current read 3 % high against its reference (doc/notes/convergence.md), far less than the differences between netlists here.
