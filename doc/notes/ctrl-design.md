# Controller (vbb_ctrl)

The controller turns the comparator's decision into pump periods. It is written in SystemVerilog (rtl/vbb_ctrl.sv), mapped onto sky130_fd_sc_hd by Yosys and simulated at transistor level from the generated SPICE netlist. `make rtl` writes build/rtl/vbb_ctrl.v and build/rtl/vbb_ctrl.spice, and `make rtl-test` runs the Icarus testbench. The mapped block has 35 cells: 9 flops, one latch, 24 gates and a tie cell.

## Ports

The SPICE subcircuit has the ports in this order, with VDD on every cell's VPWR and VPB and VSS on VGND and VNB.

| Port | Direction | Function |
|---|---|---|
| CLK | input | 20 MHz, 0 to VDD |
| MODE | input | 1 fast, 0 retention, asynchronous |
| RSTN | input | asynchronous reset, active low |
| DEC | input | comparator latch output, 1 pumps; valid from about 8 ns after a falling CLK edge until the next one |
| PCK | output | pump clock, low at rest |
| CMPCK | output | comparator clock, high during the CLK low phase of a decided period |
| READY | output | set by the first decision after reset that finds DEC = 0 after a decision that found DEC = 1 |
| VDD, VSS | supply | |

## Operation

A decided period starts at a rising CLK edge. CMPCK rises with the falling CLK edge, the comparator evaluates, and DEC has settled before CLK rises again. A latch that is transparent while CLK is low holds DEC at that rising edge, so PCK carries the following CLK high phase when DEC was 1. A skipped period leaves PCK low, even though the comparator latch still holds its last DEC.

- Fast mode decides every period.
- Retention mode decides one period in 16. A ripple divide-by-16 counts CLK, and the period in which the count is 1 is decided. Only count[0] enters and leaves that count, so the decode settles one flop delay after the rising CLK edge, while the upper stages ripple with the decode held off (Comparator clock from a rippling count at ss_cold).
- From reset until READY every period is decided, whatever MODE says, because count_run is low, which holds the prescaler clear and forces `decide`.
- READY is set at the rising CLK edge that ends the first decision with DEC = 0 after a decision with DEC = 1, so it rises as VBB crosses the comparator's level going down. After that its clock is held high, so it is cleared only by RSTN.
- MODE passes through two flops on CLK, which are clocked only while MODE and the flops disagree. A change to fast clears the prescaler asynchronously, and the next CLK low phase is decided. The first fast decision comes 75 to 125 ns after the MODE edge, within 3 periods.
- A change to retention releases the prescaler at a count of 0, so the period after the change is not decided, the next one is, and then every sixteenth.

In reset every register is cleared and PCK, CMPCK and READY are low. The first rising CLK edge after RSTN is released sets `run`, and only then does CMPCK start. This keeps a release in the CLK low phase from cutting a CMPCK pulse short.

## READY

READY means that VBB is in its window. A decision with DEC = 0 is not enough for that, because the comparator cannot be trusted while the supply ramps. With RSTN released in the middle of the VDD ramp, the first decided periods had no finished decision behind them (no full CMPCK pulse, or a comparator too slow to resolve). DEC kept the 0 that its latch powered up with, and the first rule (READY on the first DEC = 0) set READY with VBB near 0 V (see the note READY with RSTN released during the supply ramp).

`pumped` is set by the first decision after reset that finds DEC = 1, and READY needs a later decision with DEC = 0. A DEC = 1 can only come from a comparator that has decided, and the DEC = 0 that follows it marks VBB crossing the level going down. These cases follow:

- A comparator that never decides holds DEC, so it never sets READY. With DEC held at 1 every period pumps.
- A well that is already below the level at the release (a second reset) waits with READY low until VBB drifts up to the level. Every period is decided meanwhile. In retention VBB drifts up by about 2.8 mV/us (Design review, retention bench row).
- A decision that is still resolving at the rising CLK edge at low supply can delay `pumped` or READY by one decision, never set it early, because a late DEC = 1 leaves the latch at 1.

The three flops of the READY flag stop once READY is set, so the rule adds no switching current in retention.

## Registers and clocks

Every clock gate enable changes just after a rising CLK edge while CLK is still high, so the gated clocks cannot glitch.

| Register | Cell | Clock | Cleared by | Function |
|---|---|---|---|---|
| mode_meta, mode_fast | dfrtp_1 | sync_clk = CLK and the clock request | RSTN | MODE synchroniser |
| run, pumped, READY | dfrtp_1 | ready_clk = CLK or READY | RSTN | first edge after reset, first DEC = 1 decision, ready flag |
| count[0] | dfrtn_1 | count_clk = not CLK and count_run, falls at the rising CLK edge | count_rstn | prescaler |
| count[1..3] | dfrtn_1 | falling edge of the previous stage | count_rstn | prescaler |
| pump | dlrtn_1 | transparent while CLK is low | RSTN | pump clock gate, PCK = CLK and pump |

count_run is READY and not mode_fast, and count_rstn is RSTN and count_run. The prescaler clock and the READY clock are therefore stopped in fast mode once READY is set, and with MODE steady only the pump latch and the two output gates see CLK switch their outputs.

The synchroniser's clock request is a set-reset latch of two NOR gates (sync_request and sync_keep). It is set whenever MODE, mode_meta and mode_fast disagree, at any time, and a NOR3 of CLK, the disagreement and the latch's other output clears it while CLK is low. sync_clk is CLK and the request, so a pulse that has started is never cut short, and the clear term lasts until the latch has flipped. A MODE edge in the CLK high phase gives at worst a short pulse, in which mode_meta samples a changing input, as a first synchroniser stage may, and mode_fast samples its own value. RSTN holds the request set. The latch is a loop of two gates, which Yosys reports as a combinational loop and OpenSTA breaks.

These points matter for the timing constraints of the routed block:

- DEC is an input with an input delay from the falling CLK edge. It is captured by the pump latch closing and by `pumped` and READY, all at the rising CLK edge.
- count_clk, count[0] to count[2] and ready_clk are generated clocks. count_clk is CLK inverted and gated.
- MODE and RSTN are asynchronous. A release of RSTN close to a rising CLK edge can make `run` late by one period, which only delays the first decision.

CMPCK is made and driven by a kit nor2b_2 from CLK and `decide`, and `decide` by an or4b_1 (the count is not 1) and an a21boi_0 with `run` and count_run. The clock gates of the prescaler, READY and the synchroniser, the request latch and the three gates on DEC are kit cells instantiated in the RTL under `ifdef SYNTHESIS`, so that no cell on CLK or DEC switches more than it must (Controller switching current with its cells extracted).

## Netlist

rtl/synth.tcl reads the RTL with `read_verilog -sv`, maps it with the tt 1.8 V Liberty file and ties constants through conb_1. The low-power isolation cells and the clock inverters are kept out of the mapping. tools/spice_netlist.py writes the subcircuit from Yosys's JSON netlist, takes each cell's port order from the kit's SPICE library and adds an estimated wire load on every net of 0.5 fF plus 0.5 fF for each input pin it drives. The kit's cell netlists carry no junction areas and no inner wiring, so every bench simulates each kit cell from the kit's layout, extracted by Magic with capacitance only (the `[[cell]]` entries of signoff/vbbgen.toml).

## Verification

The Icarus testbench (tests/rtl/vbb_ctrl_tb.sv) drives a comparator model whose DEC is unknown for 8 ns after each rising CMPCK edge, and stays unknown when RSTN cuts the CMPCK pulse short. The model can also be starved, which holds DEC at a set level through every decision, as a comparator does at low supply. The testbench runs once on the RTL and once on build/rtl/vbb_ctrl.v with the kit's functional cell models and unit delays. A scoreboard predicts PCK and READY at every rising CLK edge from the decisions it has seen. It checks:

- outputs low during reset and no unknown output from one period into reset on,
- every period decided before READY, in either mode and with MODE changed during wake-up,
- READY set at the rising CLK edge that ends the first DEC = 0 decision after a DEC = 1 decision, never earlier, and never lost,
- no READY with the well already below the level at the release (up to 40 decisions with DEC = 0) until a DEC = 1 decision,
- no READY with DEC held at 0 or at 1 from the release (20 to 40 periods, both modes), pumping only with DEC at 1, and READY once the comparator decides again,
- exactly one decision in 16 periods in retention, and one pump period for each decision with DEC = 1,
- the first fast decision within 3 periods of a MODE change, for six set phases and eight random ones,
- no edge on count_clk or ready_clk during 20 periods of fast mode,
- PCK only in a CLK high phase, CMPCK only in a CLK low phase, no pulse shorter than 20 ns,
- outputs cleared by RSTN while PCK is high (fast mode and retention) and while CMPCK is high.

The last part of the sequence changes the comparator's answer, MODE and RSTN at independent random times (fixed seed) for 120 reset pulses of 0.05 to 150 ns, a quarter of them with PCK high and a quarter with CMPCK high. Throughout it the scoreboard judges every period, a decision gap is never longer than 16 periods, steady fast mode decides every period, and steady retention decides every 16th. The run must see at least 40 READY edges there.

Run against the earlier rule (READY on the first DEC = 0), the bench reports 1989 failed checks. With a `pumped` flag that also samples DEC outside decided periods, it reports unknown outputs.

The block bench (benches/ctrl.spice) runs the netlist for 4.45 us with CLK through a buf_2 and the other inputs through buf_1, loads of 5 fF on PCK and READY and 8 fF on CMPCK, and a separate supply for the controller. RSTN is released at 262.5 ns in retention mode. DEC holds a power-up 0 through the first wake-up decision, is 1 for the next three and 0 for the fifth, 1 through retention, and alternates from 3325 ns in fast mode after MODE rises at 3220 ns. A READY set by the first decision would give a t_ready_ns of about 90.

| Figure | Window | Expected |
|---|---|---|
| t_ready_ns | from the RSTN release | about 290 (five decisions) |
| pck_pulses_ret | 650 to 3050 ns, three frames | 3 |
| pck_pulses_fast | 3390 to 4390 ns, twenty decisions | 10 |
| idd_ret_ua | 700 to 2300 ns, two frames | |

## Results

`signoff sim -j 3 signoff/vbbgen.toml ctrl --corner tt,ss_cold,ff_hot`, routed netlist, every kit cell extracted from the kit's layout.

| Corner | pck_pulses_fast | pck_pulses_ret | t_ready_ns | idd_ret_ua |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 10 | 3 | 290.8 | 1.881 |
| ss_cold, 1.1 V, 0 C | 10 | 3 | 299.0 | 1.659 |
| ff_hot, 1.3 V, 70 C | 10 | 3 | 289.4 | 2.128 |

The same bench read 2.037 uA at tt with the decode of the count of 0, 2.748 uA with the controller before its switching was cut, both with the cells extracted, and 1.257 uA on the Yosys netlist of the kit's bare cell netlists. The delays below were read from the waveforms of the first controller's runs of this bench, on the kit's bare netlists, and were not read again since CMPCK moved to the nor2b_2.

| Corner | CMPCK rise after CLK falls | PCK rise after CLK rises |
|---|---|---|
| tt | 0.85 ns | 0.49 ns |
| ss_cold | 3.76 ns | 2.08 ns |
| ff_hot | 0.40 ns | 0.28 ns |

## Retention current

The plan gives about 1.2 uA for the prescaler, synchroniser, clock gate and clock input together (vbbgen architecture, Budgets). With the cells extracted the controller takes 1.88 uA at tt. Controller switching current with its cells extracted splits it cell by cell as it was before the decode of the count of 1, at 2.04 uA. The rest of this section is from the first controller, simulated from the kit's bare cell netlists, where we measured 1.26 uA at tt without the clock input. The split below was measured with a separate supply on each cell.

| Part | Current at tt |
|---|---|
| prescaler flops and inverters | 720 nA |
| prescaler clock gate (nor2b_1) | 99 nA |
| count decode | 58 nA |
| MODE synchroniser | 235 nA |
| pump clock gate (latch and AND) | 116 nA |
| comparator clock gate and buffer | 28 nA |

The first prescaler stage alone takes 310 nA, because it toggles every period and drives the next stage's clock. These changes were kept:

- the first stage on the falling edge of a two-input gate (not CLK and count_run), about 50 nA less than a three-input OR gate in front of a rising-edge flop,
- inv_1 in place of clkinv_1, 12 nA.

These were tried and dropped:

- the kit clock-gate cell (dlclkp_1) in place of the latch and AND, no change,
- a toggle flop with an inverted output (dfrbp_1), 20 nA more,
- clearing the pump latch through its reset in skipped periods, 60 nA more, because the mapped reset gate toggles with CLK,
- a pump latch that opens only in decided periods and after a pump period, which needs a loop from the latch output to its own enable that the timing tools would have to break,
- a decode of the count of 0 in which only the last gate sees count[0], 45 nA less than the mapping of a plain four-bit compare, replaced because that count settles after CLK falls at ss_cold (Comparator clock from a rippling count at ss_cold).
