# Real-number model

The model in model/ is the generator written as charge balances on VBB, around the controller's own RTL (rtl/vbb_ctrl.sv). It runs 10 ms of retention in Icarus in about 8 s, where the transistor bench needs hours. One block is one file:

| Module | Law | Parameters |
|---|---|---|
| vbb_pump_model | each pumped period moves q = min(C_PUMP (VDD - V_LOSS - \|VBB\|), Q_MAX) out of the well, half after each PCK edge; its supply charge is SUPPLY_RATIO q + C_SWITCH VDD | C_PUMP, V_LOSS, Q_MAX, SUPPLY_RATIO, C_SWITCH, I_IDLE, I_IDLE_WELL |
| vbb_cmp_model | DEC = VMID > V_SWITCH, sampled on the rising CMPCK edge and valid T_DECIDE later; Q_DECISION of supply charge a decision; no decision below VDD_MIN | V_SWITCH, T_DECIDE, Q_DECISION, I_CMP_IDLE, VDD_MIN |
| vbb_div_model | VMID = VREF - RATIO (VREF - VBB), and (VREF - VBB)/R_DIV into the well | RATIO, R_DIV |
| vbb_well_model | C_WELL dVBB/dt = I_div + I_load + I_IDLE_WELL + I_ARRAY + G_ARRAY \|VBB\| - I_pump | C_WELL, I_ARRAY, G_ARRAY |
| vbbgen_model | the blocks and vbb_ctrl; the clock overhead I_CMP_IDLE + I_IDLE + I_CTRL (I_CTRL_RET while the prescaler runs, else I_CTRL_FAST) | I_CTRL_FAST, I_CTRL_RET |

Near VBB = 0 the transfer cannot finish within its half period, so the charge a period levels off. At ss_cold it is 2.66 pC at -0.11 V and 2.61 pC at -0.26 V, then falls by 3.6 pF for every volt deeper. A single line through all six levels put V_LOSS at -0.25 V there, which no pump can have. With the ceiling Q_MAX the line is fitted to the three deepest levels only, and V_LOSS comes out within 25 mV of zero at every corner. That agrees with the unregulated row, in which the pump reaches 96 % of VDD at 1 uA. The ECG drives the transfer gates over the full 2VDD, so the pump loses almost no voltage.

T_TRANSFER (5 ns) is set by hand, not fitted. VDD_MIN is the lowest supply at which the routed controller clocks the comparator and DEC follows its input, found by bisection in a block run (model/decks/floor.spice, doc/notes/low-supply-stall.md). The fitted currents and charges hold at the corner's own supply. Only the pump law carries VDD.

## Fit

`python3 tools/model_bench.py` is the command of the bench named model in signoff/vbbgen.toml. At each corner it runs seven block decks through the corner's header and configured netlists (so vbb_pump and vbb_ecg are the extracted ones), one at a time, in its own run folder:

| Deck | Gives |
|---|---|
| model/decks/pump.spice | charge and supply charge a period with VBB held at six levels from -0.11 to -0.85 V, then both idle currents |
| model/decks/cmp.spice | VMID at the switching point (bisection over VBB from -1.1 to -0.3 V, read at VMID so it holds for any divider), decision time with about 1 mV of overdrive, decision charge and idle current |
| model/decks/div.spice | ratio at -0.9 and -0.5 V (they must agree within 1 %, or the resistors found a false operating point), current, resistance |
| model/decks/ctrl.spice | controller current in retention frames and in fast mode, every period skipped |
| model/decks/well.spice | capacitance on VBB at 1 MHz with every load in place; the array's leakage at four levels |
| model/decks/floor.spice | the lowest supply at which a decision is made, 6.25 mV resolution |
| benches/pumpdown.spice | the transistor pump-down, for the comparison |

tools/model_fit.py fits the laws by least squares and writes the parameters as a SystemVerilog header (vbb_params.svh), then the bench compiles the model and runs a pump-down and 10 ms of retention at 5 nA after 100 us of settling. The leakage deck keeps ngspice's default gmin, as the top-level benches do, so I_ARRAY holds about 1 pA of simulator conductance at tt.

## Results

From `signoff sim signoff/vbbgen.toml model --corner C` for each corner, at commit "Pump law with a transfer-time ceiling", vbb_pump and vbb_ecg extracted and the other blocks on their schematics:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pump-down, transistors (us) | 0.777 | 1.511 | 0.658 |
| pump-down, model (us) | 0.775 | 1.475 | 0.675 |
| agreement (%, at most 15) | 0.19 | 2.36 | 2.60 |
| retention supply current, 10 ms (uA) | 1.55 | 1.33 | 2.02 |
| retention level, 10 ms (V) | -0.713 | -0.707 | -0.716 |
| C_PUMP (pF) | 5.44 | 3.56 | 5.35 |
| V_LOSS (mV) | 0.6 | -23 | 1.3 |
| Q_MAX (pC) | 5.57 | 2.66 | 6.12 |
| supply charge, pumped period at -0.70 V (pC) | 3.20 | 1.96 | 3.75 |
| supply charge, skipped period, fast / retention (fC) | 35 / 60 | 31 / 51 | 50 / 80 |
| V_SWITCH at VMID (mV) | -0.24 | -0.17 | -0.25 |
| T_DECIDE (ns) | 2.6 | 5.9 | 1.5 |
| C_WELL (pF) | 99.7 | 105.2 | 94.3 |
| I_IDLE_WELL (nA) | 0.027 | 0.001 | 4.67 |

The transistor retention bench reads 1.53 uA and -0.717 V at tt over its 16 us window. The model's fast-mode efficiency at 20 uA is 44.9 / 45.4 / 40.9 %, against 43.6 / 44.4 / 39.6 % on the transistors with the core extracted. The model reads 1 to 1.3 points high. We have not traced the difference to a block, and the model is not used for that row.

With the divider's 6 and 7 units exchanged (the fault of that revision) the divider deck returned a ratio of 0.538 and the model held retention at -0.532 V at tt, so model_retention_level failed. Neither pump-down then reached the window, and the agreement row got no figure.

## Results with the drawn core

From the CI run of revision c4e4654 (`.ci/run` on a clean clone; the bench model of `signoff run signoff/vbbgen.toml`), all five analog cells extracted, the controller as its routed netlist with its kit cells from the kit's bare SPICE netlists (no junction areas, so its switching current reads low), the divider of 7 and 8 units:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pump-down, transistors (us) | 0.778 | 1.660 | 0.657 |
| pump-down, model (us) | 0.800 | 1.625 | 0.675 |
| agreement (%, at most 15) | 2.78 | 2.13 | 2.76 |
| retention supply current, 10 ms (uA) | 1.76 | 1.49 | 2.26 |
| retention level, 10 ms (V) | -0.701 | -0.694 | -0.705 |
| C_PUMP (pF) | 5.40 | 3.27 | 5.35 |
| V_LOSS (mV) | 1.2 | -20 | 1.4 |
| Q_MAX (pC) | 5.52 | 2.43 | 6.10 |
| supply charge, pumped period at -0.70 V (pC) | 3.36 | 2.04 | 3.92 |
| supply charge, skipped period, fast / retention (fC) | 35 / 67 | 31 / 56 | 50 / 89 |
| V_SWITCH at VMID (mV) | -1.04 | -0.73 | -1.32 |
| T_DECIDE (ns) | 5.5 | 13.8 | 3.1 |
| C_WELL (pF) | 99.8 | 105.3 | 94.4 |
| I_IDLE_WELL (nA) | 0.027 | 0.001 | 4.67 |
| RATIO | 0.4666 | 0.4666 | 0.4666 |
| R_DIV (MOhm) | 7.50 | 8.63 | 6.38 |
| VDD_MIN (V) | 0.913 | 1.025 | 0.781 |
| fast-mode efficiency at 20 uA (%) | 40.1 | 38.3 | 36.3 |

The transistor rows of the same run read a retention current of 1.77 uA at tt and a fast-mode efficiency at 20 uA of 38.5 / 37.6 / 35.3 %, so the model still reads 0.7 to 1.6 points high on efficiency, and is not used for that row.

With the divider's 7 and 8 units exchanged (tests/faults/divider_units.patch), the same run's fault case read a ratio of 0.5332 from the divider deck and a model retention level of -0.544, -0.535 and -0.547 V at tt, ss_cold and ff_hot, so model_retention_level fails.

## Results with the kit cells extracted

From the CI run of revision de6b6a2 (`.ci/run` on a clean clone), with the five analog cells extracted, every kit cell of the controller and of the decks' drivers simulated from the kit's layout, extracted, the controller with its switching cut (Controller switching current with its cells extracted) and deciding on the count of 1 (Comparator clock from a rippling count at ss_cold), and the comparator's logic rows redrawn. The model bench lists those kit cells among its cells and includes no bare kit netlist, so a deck that used another kit cell would stop ngspice.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pump-down, transistors (us) | 0.779 | 1.647 | 0.657 |
| pump-down, model (us) | 0.800 | 1.625 | 0.675 |
| agreement (%, at most 15) | 2.75 | 1.33 | 2.74 |
| retention supply current, 10 ms (uA) | 2.21 | 1.97 | 2.65 |
| retention level, 10 ms (V) | -0.700 | -0.693 | -0.704 |
| I_CTRL_RET (uA) | 1.82 | 1.61 | 2.06 |
| I_CTRL_FAST (uA) | 0.55 | 0.49 | 0.61 |
| Q_DECISION (fC) | 131 | 104 | 154 |
| supply charge, skipped period, fast / retention (fC) | 28 / 91 | 25 / 81 | 37 / 110 |
| V_SWITCH at VMID (mV) | -0.76 | -0.61 | -0.79 |
| T_DECIDE (ns) | 4.6 | 11.5 | 2.6 |
| VDD_MIN (V) | 0.900 | 1.006 | 0.769 |
| fast-mode efficiency at 20 uA (%) | 40.5 | 39.0 | 37.2 |

The pump's fit (C_PUMP, Q_MAX), C_WELL, RATIO and R_DIV agree with the table above within 0.3 %, and V_LOSS within 0.5 mV. The retention current is 0.45 uA higher at tt than in the run of revision c4e4654, from the controller's cells' junctions and wiring, less the synchroniser that no longer switches. The decode of the count of 1 took I_CTRL_RET down by 0.1 uA at every corner against the CI run of revision 87d8214, and left the other parameters as they were. The transistor rows of the same run read a retention current of 2.25 uA at tt and an efficiency at 20 uA of 39.3 / 38.7 / 36.1 %, so the model reads 0.3 to 1.2 points high on efficiency and is still not used for that row.
