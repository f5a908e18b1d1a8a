# Controller (vbb_ctrl)

The controller turns the comparator's decision into pump periods. It is written in SystemVerilog (rtl/vbb_ctrl.sv), mapped onto sky130_fd_sc_hd by Yosys and simulated at transistor level from the generated SPICE netlist. `make rtl` writes build/rtl/vbb_ctrl.v and build/rtl/vbb_ctrl.spice, and `make rtl-test` runs the Icarus testbench. The mapped block has 25 cells: 8 flops, one latch, 15 gates and a tie cell.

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
| READY | output | set by the first decision after reset that finds DEC = 0 |
| VDD, VSS | supply | |

## Operation

A decided period starts at a rising CLK edge. CMPCK rises with the falling CLK edge, the comparator evaluates, and DEC has settled before CLK rises again. A latch that is transparent while CLK is low holds DEC at that rising edge, so PCK carries the following CLK high phase when DEC was 1. A skipped period leaves PCK low, even though the comparator latch still holds its last DEC.

- Fast mode decides every period.
- Retention mode decides one period in 16. A ripple divide-by-16 counts CLK, and the period in which the count is 0 is decided.
- From reset until READY every period is decided, whatever MODE says, because the prescaler is held clear at a count of 0.
- READY is set at the rising CLK edge that ends the first decision with DEC = 0. After that its clock is held high, so it is cleared only by RSTN.
- MODE passes through two flops on CLK. A change to fast clears the prescaler asynchronously, and the next CLK low phase is decided. The first fast decision comes 75 to 125 ns after the MODE edge, within 3 periods.
- A change to retention releases the prescaler at a count of 0, so the period after the change is decided and the next one 16 periods later.

In reset every register is cleared and PCK, CMPCK and READY are low. The first rising CLK edge after RSTN is released sets `run`, and only then does CMPCK start. This keeps a release in the CLK low phase from cutting a CMPCK pulse short.

## Registers and clocks

Every clock gate enable changes just after a rising CLK edge while CLK is still high, so the gated clocks cannot glitch.

| Register | Cell | Clock | Cleared by | Function |
|---|---|---|---|---|
| mode_meta, mode_fast | dfrtp_1 | CLK | RSTN | MODE synchroniser |
| run, READY | dfrtp_1 | ready_clk = CLK or READY | RSTN | first edge after reset, ready flag |
| count[0] | dfrtn_1 | count_clk = not CLK and count_run, falls at the rising CLK edge | count_rstn | prescaler |
| count[1..3] | dfrtn_1 | falling edge of the previous stage | count_rstn | prescaler |
| pump | dlrtn_1 | transparent while CLK is low | RSTN | pump clock gate, PCK = CLK and pump |

count_run is READY and not mode_fast, and count_rstn is RSTN and count_run. The prescaler clock and the READY clock are therefore stopped in fast mode once READY is set, and only the two synchroniser flops, the pump latch and the two output gates see CLK.

These points matter for the timing constraints of the routed block:

- DEC is an input with an input delay from the falling CLK edge. It is captured by the pump latch closing and by READY, both at the rising CLK edge.
- count_clk, count[0] to count[2] and ready_clk are generated clocks. count_clk is CLK inverted and gated.
- MODE and RSTN are asynchronous. A release of RSTN close to a rising CLK edge can make `run` late by one period, which only delays the first decision.

CMPCK is made by a kit nor2b_1 from CLK and `decide` and driven by a clkbuf_1. Both are instantiated in the RTL under `ifdef SYNTHESIS` (see the note on the comparator clock drive).

## Netlist

rtl/synth.tcl reads the RTL with `read_verilog -sv`, maps it with the tt 1.8 V Liberty file and ties constants through conb_1. The low-power isolation cells and the clock inverters are kept out of the mapping. tools/spice_netlist.py writes the subcircuit from Yosys's JSON netlist, takes each cell's port order from the kit's SPICE library and adds an estimated wire load on every net of 0.5 fF plus 0.5 fF for each input pin it drives. Note that the kit's cell netlists carry no junction areas, so the simulated switching current is somewhat low until the block is extracted.

## Verification

The Icarus testbench (tests/rtl/vbb_ctrl_tb.sv) drives a comparator model whose DEC is unknown for 8 ns after each rising CMPCK edge. It runs once on the RTL and once on build/rtl/vbb_ctrl.v with the kit's functional cell models and unit delays. It checks:

- outputs low during reset and no unknown output from one period into reset on,
- every period decided before READY, in either mode and with MODE changed during wake-up,
- READY set at the rising CLK edge that ends the first DEC = 0 decision, and never lost,
- exactly one decision in 16 periods in retention, and one pump period for each decision with DEC = 1,
- the first fast decision within 3 periods of a MODE change, for six phases of the change,
- no edge on count_clk or ready_clk during 20 periods of fast mode,
- PCK only in a CLK high phase, CMPCK only in a CLK low phase, no pulse shorter than 20 ns,
- outputs cleared by RSTN while PCK is high.

The block bench (benches/ctrl.spice) runs the netlist for 4.45 us with CLK through a buf_2 and the other inputs through buf_1, loads of 5 fF on PCK and READY and 8 fF on CMPCK, and a separate supply for the controller. RSTN is released at 262.5 ns in retention mode. DEC is 1 for four wake-up decisions and 0 for the fifth, 1 through retention, and alternates from 3325 ns in fast mode after MODE rises at 3220 ns.

| Figure | Window | Expected |
|---|---|---|
| t_ready_ns | from the RSTN release | about 290 (five decisions) |
| pck_pulses_ret | 650 to 3050 ns, three frames | 3 |
| pck_pulses_fast | 3390 to 4390 ns, twenty decisions | 10 |
| idd_ret_ua | 700 to 2300 ns, two frames | |

## Results

`signoff sim signoff/vbbgen.toml ctrl --corner tt,ss_cold,ff_hot`, schematic netlist. The delays were read from the same runs' waveforms.

| Corner | pck_pulses_fast | pck_pulses_ret | t_ready_ns | idd_ret_ua | CMPCK rise after CLK falls | PCK rise after CLK rises |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 10 | 3 | 289.9 | 1.257 | 0.85 ns | 0.49 ns |
| ss_cold, 1.1 V, 0 C | 10 | 3 | 294.5 | 1.061 | 3.76 ns | 2.08 ns |
| ff_hot, 1.3 V, 70 C | 10 | 3 | 288.9 | 1.532 | 0.40 ns | 0.28 ns |

## Retention current

The plan gives about 1.2 uA for the prescaler, synchroniser, clock gate and clock input together (vbbgen architecture, Budgets). We measure 1.26 uA at tt without the clock input, which is about 5 % over. The split below was measured with a separate supply on each cell.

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
- inv_1 in place of clkinv_1, 12 nA,
- a decode in which only the last gate sees count[0], 45 nA less than the mapping of a plain four-bit compare.

These were tried and dropped:

- the kit clock-gate cell (dlclkp_1) in place of the latch and AND, no change,
- a toggle flop with an inverted output (dfrbp_1), 20 nA more,
- clearing the pump latch through its reset in skipped periods, 60 nA more, because the mapped reset gate toggles with CLK,
- a pump latch that opens only in decided periods and after a pump period, which needs a loop from the latch output to its own enable that the timing tools would have to break.
