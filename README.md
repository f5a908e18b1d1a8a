# vbbgen

vbbgen is a negative well-bias generator for the gain-cell eDRAM of a low-power radio SoC, in SKY130. It holds the isolated p-well of the gain cells' write transistors at -0.70 V from a 1.1 to 1.3 V supply, over 0 to 70 C, so that their threshold rises and stored charge lasts longer between refreshes. MODE selects fast mode, which pumps the well down on wake-up and carries a 20 uA load, or retention mode, which holds the level on under 3 uA while the radio sleeps. The clock is 20 MHz and the reference 0.60 V.

The pump is a cross-coupled negative charge pump driven by an enhanced pumping clock generator (ECG), after "A Negative Charge Pump Using Enhanced Pumping Clock for Low-Voltage DRAM", section 3. A PMOS latch with auxiliary MIM capacitors and two inverters drive the transfer NMOS gates from -VDD to +VDD and the discharge PMOS gates from -VDD to 0, which keeps charge transfer fast at low VDD with the well deep. A clocked comparator watches a divider from VREF to VBB, and a small controller skips pump periods while VBB is deep enough.

```
 CLK ──► vbb_ctrl ──PCK──► vbb_clkdrv ──Q1,Q2,IA,IB──► vbb_ecg ──NA,NB,NC,ND──┐
 MODE ─►  (logic) ◄──DEC── vbb_cmp ◄── VMID            └──P1,P2──────────────► vbb_pump ──► VBB
 RSTN ─►          ──CMPCK─►             ▲                                         │
 READY ◄─                               └──── vbb_div (VREF to VBB) ◄─────────────┘
```

## Blocks

| Cell | Source | Contents |
|---|---|---|
| vbb_pump | circuits/vbb_pump.spice, drawn by layout/vbb_pump.tcl | two branches of 3 pF MIM flying cap (two units each), thick transfer NMOS in deep n-well (body on VBB) and thin discharge PMOS; 40 pF reservoir of stacked MIMs |
| vbb_ecg | circuits/vbb_ecg.spice, drawn by layout/vbb_ecg.tcl | high-Vt PMOS latch on NC and ND, 0.5 pF auxiliary MIMs, two inverters with a thin switch and a thick cascode in each pull-up and a thick pull-down in an isolated p-well |
| vbb_wells | circuits/vbb_wells.spice | not a drawn cell: the parasitic npn of each transfer source and the well junctions of the drawn cells, which neither the MOS models nor the extraction carry |
| vbb_clkdrv | circuits/vbb_clkdrv.spice, drawn by layout/vbb_clkdrv.tcl | non-overlap phases from PCK; dead time from a replica of the ECG pull-down; flying-cap and auxiliary-cap drivers, each at the pin that faces its load |
| vbb_cmp | circuits/vbb_cmp.spice, drawn by layout/vbb_cmp.tcl | StrongARM with a common-centroid PMOS input pair at 0 V common mode and a resistor in its tail, NAND latch, replica of VMID's impedance on the second input |
| vbb_div | circuits/vbb_div.spice, drawn by layout/vbb_div.tcl | 7 + 8 interleaved res_xhigh_po units of 0.5 MOhm from VREF to VBB between dummies, compensated with MIMs |
| vbb_ctrl | rtl/vbb_ctrl.sv | mode synchroniser, ripple divide-by-16, pump clock gate, comparator clock, READY; placed and routed by the stock flow, and simulated as the routed netlist of sky130_fd_sc_hd transistors |
| vbbgen | circuits/vbbgen.spice | top level |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.1 to 1.3 V | also ties the deep n-well |
| VSS | supply | 0 V | |
| VBB | output | -0.70 V | to the array's isolated p-well |
| VREF | input | 0.60 V | divider reference, about 0.17 uA |
| CLK | input | 20 MHz, 0 to VDD | |
| MODE | input | 0 to VDD | 1 fast, 0 retention; asynchronous, fast takes effect within 3 CLK periods |
| RSTN | input | 0 to VDD | active low; must be held low until VDD is within its range (a power-on reset) |
| READY | output | 0 to VDD | set by the first decision after reset that finds VBB at the level once another has found it above; cleared only by RSTN |

## Results

The datasheet, doc/datasheet.md, holds the full results table with every row at every corner and its view, the ratings and the runs behind them, the areas and the curves. The figures here and there come from one CI run (`.ci/run` on a clean clone with ../shared beside it) of this revision's circuits, benches and configurations, at tt (1.2 V, 27 C), ss_cold (1.1 V, 0 C, high R and C) and ff_hot (1.3 V, 70 C, low R and C). All five analog cells are simulated from their drawn layout, extracted by Magic with capacitance only, and the controller as its routed netlist of kit cells. Every kit cell, in the controller and in the benches' drivers, is simulated from the kit's own layout, extracted the same way, because the kit's SPICE netlists carry no junction areas and no inner wiring (tests/test_kit_cells.py checks that none is left out).

`signoff run signoff/vbb_core.toml` ended in SIGNOFF PASS (DRC, LVS and extraction of the five cells, their six rows and the missing deep n-well fault). `signoff run signoff/vbbgen.toml` ended in SIGNOFF PASS: 29 of its 29 rows met at every corner, and its three faults caught. signoff/pending is empty.

| Row | Limit | Worst (corner) |
|---|---|---|
| Pump-down to -0.70 V within 50 mV (us) | at most 4 | 1.65 (ss_cold) |
| Mean level, fast mode, 20 uA, with mismatch (V) | -0.75 to -0.65 | -0.679 (tt, sample 3) |
| Ripple, fast mode, 20 uA (mV) | at most 80 | 52 (ff_hot) |
| Efficiency, 35 kOhm (%) | at least 35 | 36.1 (ff_hot) |
| Mean level, retention, 5 nA, with mismatch (V) | -0.75 to -0.65 | -0.715 (tt, sample 4) |
| Retention supply current (uA) | at most 3 | 2.25 (tt) |
| Start-up from a 2 us ramp (us) | at most 6 | 4.68 (ss_cold, fast mode) |
| Largest voltage on a 1.8 V device (V) | at most 1.95 | 1.62 (pump-down, ss_cold) |
| Whole sequence, worst level error (mV) | at most 50 | 14.4 (ss_cold) |
| Pump-down, model against transistors (%) | at most 15 | 2.7 (tt) |

The efficiency at ff_hot has 1.1 points to spare in this run and 0.9 points in its 0.1 ns reference run, and the retention current 0.75 uA at tt, 0.76 uA in its reference (doc/notes/convergence.md, sections Kit cells extracted and Retention deck at reltol=1e-4). With the controller's kit cells extracted, both rows first failed (3.15 uA and 34.1 %); the controller's synchroniser, comparator clock and gates on DEC were reworked and the comparator's logic rows redrawn to meet them (doc/notes/ctrl-switching.md).

The CI run (of revision de6b6a2, which differs from this one in documents only) took 50.3 minutes of wall time on 8 cores and 175.6 CPU-minutes (`time .ci/run`: 174.8 min user, 0.8 min system), and ended with exit 0 and SIGNOFF PASS for both configurations. Its top-level decks took, in seconds of wall time summed over their runs (each ngspice run single-threaded, four at once, read from the run folders' times): retention 3496 (13 runs), function 2204 (3), fast 1413 (13), startup 1352 (12), pumpdown 357 (3), unregulated 89 (1). CI misses its 30-minute aim. The retention and function decks run at reltol=1e-4, which the comparator clock rows and the retention current need to agree with their 0.1 ns references, and only four simulations run at once to keep CI within its CPU budget. Two earlier CI runs of the same circuits signed off both configurations with the same figures but took too much CPU time: the run of revision c6dc0b4 (five at once, every retention run at 1e-4) took 203.9 CPU-minutes, and that of 01ed255 (four at once) 201.5, over the 200 that CI may use. doc/notes/convergence.md compares every top-level deck with its 0.1 ns reference and gives the CPU cost of each setting.

## Real-number model

model/ holds the generator as charge balances on VBB around the controller's own RTL, one module a block, and runs in Icarus. The bench `model` (tools/model_bench.py) runs seven block decks at each corner through signoff's header and netlists, so the analog cells are the extracted ones and the controller the routed one, fits the laws with tools/model_fit.py, runs the model's pump-down and 10 ms of retention, and compares the pump-down with the transistor deck at the same corner. The pump law is q = min(C_PUMP (VDD - V_LOSS - |VBB|), Q_MAX) a period, and the comparator decides only above the supply floor VDD_MIN fitted at the same corner. doc/notes/model.md gives the equations, the fitted parameters at each corner and the comparison. `make model-params` refreshes model/params/tt.svh, the parameters that the logic bench uses.

## Controller logic bench

benches/vbb_logic_tb.sv runs the controller inside the real-number model of the generator (model/, with the parameters fitted at tt), so DEC comes from the model's comparator watching the model's VBB. CLK is 20 MHz, VREF 0.6 V and VDD 1.2 V, and the load follows MODE (35 kOhm in fast mode, 140 MOhm in retention). The bench counts a failure, with its time, whenever one of these rules is broken:

- READY rises only with VBB between -0.75 and -0.65 V and with VDD settled, within 6 us of the start of a ramp or 25 us of a release with the supply up, and it falls only with RSTN.
- In steady retention (MODE, load and READY unchanged for 36 periods) there is exactly one decision in every 16 periods.
- With MODE high there is a decision in every period from the third falling CLK edge after MODE rises or RSTN is released.
- A period that follows a decision with DEC = 1 has one PCK pulse as wide as the CLK high phase, and every other period has none. PCK is high only with CLK high, CMPCK only with CLK low, and no CMPCK pulse is shorter than 40 % of the period.
- VBB stays in its window in steady operation in both modes.

The sequence starts with 16 power cycles. In each the supply is off for 1 us with the well bled to 0 V, then ramps to 1.2 V in 2 us, and RSTN is released anywhere from the start of the ramp to 0.4 us after its end (and pulsed again in a third of the cycles). Every second cycle waits for a decision that finds DEC = 1 and only dips the supply to 0.5 V, a brown-out that the comparator's latch survives, so that a held DEC = 1 meets the ramp (design note "The model's comparator through a power cycle"). Then come 150 us of retention, 30 us of fast mode, and 300 resets and MODE changes at pseudo-random moments (seed 41). A pulse that RSTN cuts short is not counted (design note "Reset runts on PCK and CMPCK"). The bench also fails if a kind of check ran too rarely to mean anything, and ends with `failures = N`.

The reset test is the controller testbench of `make rtl-test` (tests/rtl/vbb_ctrl_tb.sv), whose unknown_outputs counts x or z on PCK, CMPCK and READY once reset is applied. tools/logic_bench.py compiles and runs both benches on the RTL and on the mapped gates with the kit's functional models, adds up each figure over the two views, and prints failures and unknown_outputs (and ideal_failures, the controller testbench's own checks). It is the bench `logic` of signoff/vbbgen.toml, and `make logic` runs it by hand into build/logic.

In the CI run of this revision the bench printed failures = 0 and unknown_outputs = 0, with the parameters fitted at tt from the drawn core. The table below is from an earlier hand run of `python3 tools/logic_bench.py` (the command of the bench `logic`), made after the model's latch gained its retention level and before the supply floor VDD_MIN was fitted, which printed `failures = 0, unknown_outputs = 0, ideal_failures = 0`. It took 17 s, and its logs give:

| Figure | RTL | Gates |
|---|---|---|
| failures | 0 | 0 |
| unknown_outputs | 0 | 0 |
| Decisions judged in steady retention | 1388 | 1381 |
| Periods judged in fast mode | 38958 | 37608 |
| Pumped periods in steady retention | 50 | 57 |
| READY rises | 267 | 259 |
| Ramps that met a held DEC = 1 | 7 | 7 |
| VBB at READY (V) | -0.733 to -0.709 | -0.733 to -0.709 |
| Latest READY after the start of a ramp (us) | 3.21 | 3.22 |
| Latest READY after a release with the supply up (us) | 12.9 | 15.5 |
| VBB in steady fast mode (V) | -0.730 to -0.689 | -0.730 to -0.689 |
| VBB in steady retention (V) | -0.736 to -0.699 | -0.736 to -0.699 |

The RTL and the gates get the same stimulus, but their counts differ. The gates' cells have a unit delay, so a reset or MODE change close to a CLK edge can fall on either side of it. We have not traced each difference.

The planted fault prescaler_15 (tests/faults/prescaler_15.patch) makes the retention prescaler a counter that clears itself at 14. In the CI run of this revision signoff applied it to a copy, built it with `make rtl` and ran the bench, which counted 3185 failures (the row logic_bench).

## Drawn core

Areas as `signoff run signoff/vbb_core.toml` reads them from the layout in the CI run:

| Cell | Size (um) | Area (um^2) | Notes |
|---|---|---|---|
| vbb_pump | 129.4 x 124.3 | 16079 | doc/notes/core-layout.md |
| vbb_ecg | 53.5 x 23.1 | 1234 | doc/notes/core-layout.md |
| vbb_cmp | 68.1 x 169.1 | 11517 | doc/notes/cmp-layout.md, doc/notes/cmp-replica-7-8.md |
| vbb_div | 64.6 x 171.9 | 11097 | doc/notes/div-layout.md, doc/notes/div-units-7-8.md |
| vbb_clkdrv | 32.5 x 44.0 | 1431 | doc/notes/clkdrv-layout.md |
| sum of the five | | 41358 | |

Every cell is DRC clean in the kit's KLayout deck and in Magic, and matches its schematic in LVS. Each has a p+ ring on VSS, holds devices only, and labels its ports and the inner nets that the benches probe on metal. The comparator's input pair is a common-centroid array with dummies at both ends, the divider and the comparator's replica share one resistor unit with the 7 and 8 units interleaved, and the clock driver's outputs face the ECG and the pump. The pump, with the twelve stacked reservoir units below and the four flying-cap units, the transfer pair and the discharge pair above:

![vbb_pump](doc/img/vbb_pump.png)

The comparator, divider and clock driver are pictured in the datasheet.

## Use

The project needs the machine's EDA tools on PATH (ngspice, Yosys with read_slang, Icarus Verilog, Magic, OpenROAD), OpenROAD-flow-scripts under $FLOW_HOME, the SKY130 kit under $PDK_ROOT, Python 3 with the packages of requirements.txt, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Set up and build (the controller's mapped and routed netlists, the benches' save list and the GDS of the drawn cells, in build/):

    python3 -m pip install -r requirements.txt && make

Run the tests and the sign-off, then print the pending list:

    make check

`make check` runs the Icarus testbench of the controller on the RTL and on the mapped gates, the pytest tests of the measurement scripts in tools/, `signoff run signoff/vbb_core.toml` (DRC, LVS and extraction of the five drawn cells, and a block bench with a row of its own for each) and `signoff run signoff/vbbgen.toml` (every row of the specification, with the drawn cells extracted and the routed controller), and then prints the device, terminal pair and time of each stress maximum (`make stress-report`). Both sign-off runs take `-j $(SIGNOFF_JOBS)`, four simulations at once unless set otherwise, because eight at once on the CI machine cost 1.4 times the CPU time of four each (doc/notes/convergence.md, Kit cells extracted). One bench at one corner runs with `signoff sim signoff/vbbgen.toml BENCH --corner tt --samples 0`, and on the schematic with `--schematic`. `make layout-png` renders the drawn cells into doc/img/ (KLayout's Python module). Outside CI, `make sweeps` runs the unregulated supply sweep at each corner into build/sweeps, and `make datasheet-plots` draws the datasheet's curves from the last sign-off run and the sweeps (matplotlib, from requirements-doc.txt). `make logic`, `make flow` and `make model-params` run the logic bench, the controller's flow and the model bench at tt by hand.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | hand-written SPICE of every analog block and the top level |
| rtl/ | the controller and its synthesis script |
| layout/ | the Magic scripts that draw the five analog cells, their shared paint procedures (draw.tcl), and the GDS renderer |
| benches/ | ngspice testbenches, the gain-cell array load model and the common device-under-test wrapper |
| model/ | the real-number model, its block decks and the parameters fitted at tt |
| flow/ | the stock OpenROAD flow script for the controller, its configuration and constraints |
| tools/ | measurement scripts (raw-file reader, settling and window figures, device stress), the model's fit and bench, the logic bench's runner, the datasheet plots, the controller's netlist writer and the writer of the 256-device array |
| tests/ | pytest tests of the scripts, their own decks in tests/cases, the controller's Icarus testbench, and the planted faults in tests/faults |
| signoff/ | the sign-off configurations (vbbgen.toml, and vbb_core.toml for the drawn cells), the locked limits and the pending list |
| doc/ | the datasheet, the design review table, design notes and the plots |

## Controller through the stock flow

`make flow` (or `python3 flow/flow.py`) takes rtl/vbb_ctrl.sv through OpenROAD-flow-scripts from $FLOW_HOME on sky130hd, from synthesis to the routed and extracted block, with every output in build/flow (in $SIGNOFF_DIR when signoff runs it as the bench `flow`). flow/config.mk sets up the design on a 50 x 50 um die and repairs it at two corners, ss_n40C_1v28 (slow) and ff_n40C_1v95 (fast), with a hold margin of 0.1 ns. flow/vbb_ctrl.sdc holds the constraints and a 5 % derate (0.95 early, 1.05 late), and is read both by the flow and by the final timing. After routing, the script reads the routed block and its SPEF in one OpenROAD session for each corner, with only that corner's Liberty loaded, and prints the figures.

| Clock | Defined on | Source |
|---|---|---|
| CLK | port CLK | 50 ns |
| ready_clk | output of the CLK or READY gate | CLK, combinational |
| sync_clk | not defined: CLK propagates through the synchroniser's AND gate | CLK |
| count_clk | output of the prescaler clock gate | CLK, combinational, inverted |
| PCK | port PCK | CLK, combinational |
| CMPCK | port CMPCK | CLK, combinational, inverted |
| count0 to count2 | Q of each prescaler stage, after the clock-tree step | falling edges of the stage before |

Results of the bench `flow` in the CI run of this revision:

| Figure | Limit | slow | fast | Worst |
|---|---|---|---|---|
| Routing violations (detailed-route DRC and antenna nets) | at most 0 | | | 0 (0 + 0) |
| Setup slack (ns) | at least 0 | 6.606 | 9.691 | 6.606 |
| Hold slack (ns) | at least 0 | 1.583 | 0.133 | 0.133 |

In the timing reports of this revision the worst setup path is the pump latch's output into the PCK gate, which the latch reaches by borrowing after DEC arrives 15 ns after the falling CLK edge, and the worst hold path is each ripple stage's own feedback at the fast corner (count[3] through its inverter, 0.133 ns). The synchroniser's clock request is a loop of two NOR gates, which Yosys reports as a combinational loop and OpenSTA breaks. The flow builds no clock tree: the block has 16 clock sinks within about 40 um, and a tree of clkbuf_1 drew 1.34 uA in retention (doc/notes/flow-clock-tree.md). One run took 51 s of wall time in the CI run of revision de6b6a2.

Notes on the constraints:

- OpenSTA infers no clock gating check behind a generated clock, so each of the four clock gate enables is bound by a maximum delay of half a period. Their hold side (an enable that changes before the clock edge reaches its gate) is not checked.
- The pump latch's own check reads zero slack while it borrows, so the figure skips a latch check that is met and takes the margin from the path that leaves the latch.
- Neither the slow nor the fast view is at the generator's 1.1 to 1.3 V supply. The kit characterises nothing below 1.28 V.
- The flow's own DRC and LVS were not run. Its routing report and antenna check are the only physical checks here.

The design notes Comparator clock gate marked dont_touch stops the clock tree, Port buffers rename the clock gate enables, Clock gate enables and the borrowing pump latch, Removal checks on the prescaler reset, Controller switching current with its cells extracted and Comparator clock from a rippling count at ss_cold describe the traps met on the way. The clock gates, the synchroniser's clock request, the comparator clock gate and its decode, and the three gates on DEC are kit cells instantiated in the RTL and kept by a dont_touch, because the flow's synthesis script otherwise chose gates that switch with CLK in every mode.
