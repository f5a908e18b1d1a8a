# Controller switching current with its cells extracted

## Failure

The benches used to simulate the controller's sky130_fd_sc_hd cells from the kit's SPICE netlists, which carry no junction areas (ad, as, pd, ps) and none of the cells' inner wiring. The controller therefore switched about half the capacitance that it has. Once every kit cell of the controller and of the benches' drivers was simulated from the kit's own layout, extracted by Magic with capacitance only (the `[[cell]]` entries of signoff/vbbgen.toml, checked by tests/test_kit_cells.py), three of the specification's rows and one row of our own failed on revision c23efe2:

| Row | Limit | Figure | Run |
|---|---|---|---|
| retention_current | at most 3 uA | 3.146 uA at tt | `signoff sim signoff/vbbgen.toml retention --corner tt --samples 0` |
| function_retention_current | at most 3 uA | 3.146 uA at tt | `signoff sim -j 4 signoff/vbbgen.toml function --corner tt --samples 0` |
| efficiency | at least 35 % | 34.14 % at ff_hot (37.48 at tt, 36.74 at ss_cold) | `signoff sim signoff/vbbgen.toml fast --corner ff_hot --samples 0` and the same at tt and ss_cold |
| model_retention_current | at most 3 uA | 3.05 uA at tt | `signoff sim signoff/vbbgen.toml model --corner tt` |

function_retention_current is the largest mean supply current over any 16 us window of the whole sequence's retention phase, after a start with the well at 0 V and the wake-up. It holds the phase's retention pump, where the retention bench starts at the level.

## Cause

The controller bench (`signoff sim signoff/vbbgen.toml ctrl`, controller on its own supply) drew 2.75 uA in retention at tt with the cells extracted, against 1.43 uA from the kit's netlists (Clock-tree buffers in retention current). Every cell that CLK reaches pays for its inner clock inverters in every period, and a flop clocked with its data steady costs 0.30 uA at tt and 20 MHz, a latch or the kit's clock gate 0.19 to 0.20 uA, and a toggling divide-by-two stage 0.65 uA (one cell a supply, extracted, clock through a buf_2). The split below comes from copies of the controller bench's run.sp with each cell on a supply of its own, at tt in retention (two frames, 700 to 2300 ns) and at ff_hot in fast mode with DEC alternating (3390 to 4390 ns).

| Part | Retention at tt, before (nA) | after (nA) | Fast mode at ff_hot, before (nA) | after (nA) |
|---|---|---|---|---|
| MODE synchroniser | 608 | 0 | 698 | 0 |
| prescaler flops | 1310 | 1271 | 0 | 0 |
| prescaler clock gate | 150 | 151 | 0 | 0 |
| prescaler inverters | 156 | 126 | 0 | 0 |
| count decode | 169 | 110 | 0 | 0 |
| pump latch | 234 | 231 | 480 | 483 |
| pump latch input (DEC and decide) | 57 | 68 | 123 | 117 |
| PCK gate | 17 | 18 | 152 | 153 |
| comparator clock | 45 | 62 | 533 | 383 |
| READY and pumped inputs on DEC | 0 | 0 | 112 | 1 |
| in all | 2748 | 2037 | 2100 | 1138 |

The two synchroniser flops were clocked in every period of both modes, with MODE steady. In fast mode, where the prescaler stands still, they were a third of the controller's current. The comparator clock ran through a nor2b_1 and a clkbuf_1, so its first stage also switched in every decision. DEC, which toggles every few periods in fast mode, reached the READY and pumped flops' inputs and an inverter of its own.

## Fix

- **Synchroniser.** mode_meta and mode_fast are clocked through an AND gate only while MODE, mode_meta and mode_fast disagree. The clock request is a set-reset latch of two NOR gates. A disagreement sets it at any time, and it is cleared only while CLK is low by a NOR3 of CLK, the disagreement and the latch's other output, so a gated pulse is never cut short and the clear lasts until the latch has flipped. A MODE edge in the CLK high phase gives at worst a short pulse, in which only mode_meta samples a changing input and mode_fast samples its own value. RSTN holds the request set, so the latch never powers up unknown. The kit's clock gate (dlclkp_1) does the same with a latch that CLK opens every period, 0.18 uA at tt and 0.21 uA at ff_hot, which is what we tried first.
- **Comparator clock.** One nor2b_2 drives the comparator: 0.66 against 0.80 uA of driver current at ff_hot, and CMPCK rises 3.6 ns after CLK falls at ss_cold, against 5.9 ns through the buffer (driver alone into the extracted comparator and divider, VBB held at -0.69 V).
- **DEC.** DEC meets three kit gates and no inverter (and2 for the pump latch, a21o for pumped, o21bai for READY). Once pumped and READY are set, only the pump latch's input follows DEC.
- **Clock gates.** The prescaler and READY clock gates are kit cells in the RTL (nor2b_1 with count_run on its inverted input, or2_1), because the synthesis script otherwise made count_clk with an and2b, whose inverter on CLK switches in every mode.

The rest is the retention prescaler (1.66 uA at tt, of which the first stage and its clock gate take 0.83 uA), the pump latch and the comparator clock, which every period or every decision needs. The structure is unchanged: a ripple divide-by-16, a pump latch open while CLK is low, CMPCK in the CLK low phase and PCK in the high phase.

The comparator's logic rows were redrawn in the same revision for less decision energy (Comparator logic rows for decision energy), because the controller alone brought the efficiency at ff_hot to 35.29 % only (`signoff sim -j 3 signoff/vbbgen.toml fast --corner tt,ss_cold,ff_hot --samples 0`, before that merge), 0.3 points over the limit.

## Runs

The controller as fixed, with the redrawn comparator. The "before" column is revision c23efe2 (the runs named under Failure), the "after" column the CI run of revision 87d8214 (`.ci/run` on a clean clone), whose figures the hand runs of the same decks on revision 30c5eec gave to the last digit.

| Row | Before | After |
|---|---|---|
| retention_current, tt (uA) | 3.146 | 2.342 |
| function_retention_current, tt (uA) | 3.146 | 2.344 |
| efficiency (%), tt / ss_cold / ff_hot | 37.48 / 36.74 / 34.14 | 39.27 / 38.74 / 36.14 |
| model_retention_current, tt (uA) | 3.05 | 2.31 |

The 0.1 ns reference runs of the retention, function and fast decks agree with these within 0.6 % (Convergence of the top-level decks, section Kit cells extracted): 2.331 uA, 2.328 uA and 35.93 % at ff_hot.

The Icarus testbench of `make rtl-test` now also counts edges on the synchroniser and READY clocks in steady retention and in steady fast mode, and fails on any. With the synchroniser clocked by CLK directly it reported 160 and 96 edges in two retention stretches and 38 in fast mode.
