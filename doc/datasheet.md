# vbbgen datasheet

vbbgen holds the isolated p-well of a gain-cell eDRAM's write transistors at -0.70 V, so that their threshold rises and a stored level lasts longer between refreshes. It runs from a 1.1 to 1.3 V supply over 0 to 70 C in SKY130, with a 20 MHz clock and a 0.60 V reference. In fast mode it pumps the well down after wake-up and carries a 20 uA load. In retention mode it decides one clock period in 16 and holds the level on 2.25 uA of supply current at tt (transistors, core and kit cells extracted); the model reads 1.97 (ss_cold) to 2.65 uA (ff_hot) over the three corners (CI run of revision de6b6a2).

The pump is a cross-coupled negative charge pump. Its transfer NMOS gates swing from -VDD to +VDD and its discharge PMOS gates from -VDD to 0, driven by an enhanced pumping clock generator (ECG), after "A Negative Charge Pump Using Enhanced Pumping Clock for Low-Voltage DRAM", section 3. A StrongARM comparator with a PMOS input pair at 0 V common mode watches the midpoint of a resistive divider from VREF to VBB, and the controller skips every pump period in which the well is deep enough. The level is set by the divider ratio and VREF, and it is not trimmed.

## Block diagram

```
 CLK ──► vbb_ctrl ──PCK──► vbb_clkdrv ──Q1,Q2,IA,IB──► vbb_ecg ──NA,NB,NC,ND──┐
 MODE ─►  (logic) ◄──DEC── vbb_cmp ◄── VMID            └──P1,P2──────────────► vbb_pump ──► VBB
 RSTN ─►          ──CMPCK─►             ▲                                         │
 READY ◄─                               └──── vbb_div (VREF to VBB) ◄─────────────┘
```

| Block | Function | View in these results |
|---|---|---|
| vbb_pump | two 3 pF flying caps, thick transfer NMOS in deep n-well with body on VBB, thin discharge PMOS, 40 pF reservoir | extracted layout (C only) |
| vbb_ecg | PMOS latch with 0.5 pF auxiliary caps, two inverters that drive the transfer and discharge gates | extracted layout (C only) |
| vbb_clkdrv | non-overlap phases from PCK, flying-cap and auxiliary-cap drivers | extracted layout (C only) |
| vbb_cmp | clocked StrongARM comparator, NAND latch, replica of VMID's impedance | extracted layout (C only) |
| vbb_div | 7 + 8 units of res_xhigh_po (7.5 MOhm), compensated with MIMs | extracted layout (C only) |
| vbb_ctrl | mode synchroniser, divide-by-16 prescaler, pump clock gate, comparator clock, READY | routed netlist of sky130_fd_sc_hd cells, each from the kit's layout, extracted (C only) |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.1 to 1.3 V | also biases the deep n-wells |
| VSS | supply | 0 V | substrate |
| VBB | output | -0.70 V | to the array's isolated p-well |
| VREF | input | 0.60 V | divider reference, 0.17 uA |
| CLK | input | 20 MHz, 0 to VDD | |
| MODE | input | 0 to VDD | 1 fast, 0 retention; asynchronous, fast mode within 3 CLK periods |
| RSTN | input | 0 to VDD | active low, asynchronous; must be held low until VDD is within its range (a power-on reset) |
| READY | output | 0 to VDD | set once after reset, when VBB has been found above the level and then at it; cleared only by RSTN (see READY below) |

## Operating conditions

| Parameter | Min | Typ | Max | Unit | Transistor run that holds it |
|---|---|---|---|---|---|
| VDD | 1.1 | 1.2 | 1.3 | V | every row at ss_cold (1.1 V) and ff_hot (1.3 V) |
| Temperature | 0 | 27 | 70 | C | every row at ss_cold (0 C) and ff_hot (70 C) |
| CLK frequency | | 20 | | MHz | |
| VREF | | 0.60 | | V | |
| Well load, fast mode | | | 20 | uA | fast rows at ss_cold; rating run at 24 uA below |
| Well load, retention mode | | 5 nA | 1 | uA | rating runs at 1 and 2 uA below |
| Well capacitance (array and routing) | | 50 | | pF | every top-level bench |
| VDD ramp at start-up | | 2 | | us | start-up rows |

Every result below holds at three corners: tt (1.2 V, 27 C, typical resistors and capacitors), ss_cold (slow devices, 1.1 V, 0 C, high R and C) and ff_hot (fast devices, 1.3 V, 70 C, low R and C).

### Load ratings

The pump is weakest at ss_cold, so the load ratings are set there. Each run is `signoff sim signoff/vbbgen.toml BENCH --corner ss_cold --samples 0 --at iload=I` on revision 7f68bee, whose circuits are those of the CI run below, all five analog cells and every kit cell extracted and the controller routed. The retention runs were then rerun from their run folders at the retention deck's present reltol=1e-4, the setting that doc/notes/convergence.md found to agree with the reference, and the 2 uA run's 0.1 ns reference reads -0.6873 V and 4.72 uA as well.

| Mode | Load | Mean VBB (V) | Pumped share | Supply current (uA) |
|---|---|---|---|---|
| fast | 20 uA (CI row) | see Results | see Results | |
| fast | 24 uA | -0.6838 | 47 of 63 periods | |
| retention | 1 uA | -0.6934 | 10 of 20 decisions | 3.58 |
| retention | 2 uA | -0.6873 | 17 of 20 decisions | 4.72 |

We rate 20 uA in fast mode and 1 uA in retention, each with at least a fifth of the pump's capacity to spare at ss_cold. At 24 uA in fast mode the pump runs three periods in four, and in an earlier revision (comparator from its schematic) 27 uA ran every period and held only -0.690 V, unregulated. At 2 uA in retention 17 decisions in 20 pump. The supply current at 1 uA, 3.58 uA, lies above the 3 uA that the retention row sets at 5 nA, so the retention rating rests on the level and the pump's capacity, not on the supply current. A larger load lifts VBB out of its window. The model's load curve below extends to 30 uA but is no rating.

### READY

READY rises once after each reset, at the first decision that finds VBB at the level after one that found it above, which ends the first pump-down. Only RSTN clears it. It does not follow the level afterwards: a load above its rating, or a brown-out of VDD, lets VBB rise out of its window while READY stays high. A system that needs to know the level at all times must watch VBB itself. Without a reset at power-up, READY can read high with the well unpumped.

## Results

Every figure below comes from one CI run (`.ci/run` on a clean clone with ../shared beside it, which calls `signoff run signoff/vbb_core.toml` and `signoff run signoff/vbbgen.toml`) of revision de6b6a2, which differs from this one in documents only. In the transistor rows all five analog cells are simulated from their drawn layout, extracted by Magic with capacitance only, and the controller from its routed netlist, whose kit cells, like the benches' drivers, are simulated from the kit's own layouts, extracted the same way. The model rows come from the real-number model fitted at the same corner (doc/notes/model.md). The mismatch rows use 10 fixed-seed samples at tt. The decks' solver settings agree with 0.1 ns reference runs (doc/notes/convergence.md).

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| Pump-down to -0.70 V within 50 mV, fast mode, 50 pF (us) | at most 4 | 0.78 | 1.65 | 0.66 | transistors, core and kit cells extracted |
| Largest voltage on a 1.8 V device, pump-down (V) | at most 1.95 | 1.62 | 1.62 | 1.59 | transistors, core and kit cells extracted |
| Mean level, fast mode, 20 uA (V) | -0.75 to -0.65 | -0.688 | -0.685 | -0.697 | transistors, core and kit cells extracted |
| Same, 10 fixed-seed mismatch samples (V) | -0.75 to -0.65 | -0.702 to -0.679 | | | transistors, core and kit cells extracted |
| Ripple, fast mode, 20 uA (mV peak to peak) | at most 80 | 42 | 13 | 52 | transistors, core and kit cells extracted |
| Efficiency, 35 kOhm (%) | at least 35 | 39.3 | 38.7 | 36.1 | transistors, core and kit cells extracted |
| Mean level, retention, 5 nA (V) | -0.75 to -0.65 | -0.702 | -0.694 | -0.704 | transistors, core and kit cells extracted |
| Same, 10 fixed-seed mismatch samples (V) | -0.75 to -0.65 | -0.715 to -0.689 | | | transistors, core and kit cells extracted |
| Retention supply current, 16 us (uA) | at most 3 | 2.25 | | | transistors, core and kit cells extracted |
| Start-up from a 2 us ramp, fast / retention (us) | at most 6 | 3.02 / 2.87 | 4.68 / 3.83 | 2.87 / 2.77 | transistors, core and kit cells extracted |
| Largest voltage on a 1.8 V device, start-up, fast / retention (V) | at most 1.95 | 1.46 / 1.46 | 1.30 / 1.30 | 1.59 / 1.59 | transistors, core and kit cells extracted |
| Whole sequence, worst level error (mV) | at most 50 | 12.7 | 14.4 | 7.2 | transistors, core and kit cells extracted |
| Unregulated \|VBB\|/VDD at 1.1 V, 1 uA (%), stretch | at least 90 | | 95.4 | | transistors, core and kit cells extracted |
| Pump-down, model against transistors (%) | at most 15 | 2.7 | 1.3 | 2.7 | model |
| Retention supply current, 10 ms (uA) | at most 3 | 2.21 | | | model |
| Mean level, retention, 10 ms (V) | -0.75 to -0.65 | -0.700 | -0.693 | -0.704 | model |
| Failed checks of the logic bench | 0 | 0 | | | RTL and gates around the model |
| Unknown outputs after reset | 0 | 0 | | | RTL and gates |
| Violations after routing | 0 | 0 | | | routed controller |
| Setup slack, slow / fast Liberty (ns) | at least 0 | 6.61 / 9.69 | | | routed controller |
| Hold slack, slow / fast Liberty (ns) | at least 0 | 1.58 / 0.13 | | | routed controller |

The switching point lies at -0.686 V (VBB = -8/7 VREF), above the target, because a pump-down at 1.3 V ends 0.5 to 1.5 pump steps past it: the regulated means centre on -0.70 V over the corners, and the pump-down runs reach their lowest VBB at -0.699 V (ss_cold), -0.726 V (ff_hot) and -0.730 V (tt), inside the window (doc/notes/ff-hot-overshoot.md). The efficiency at ff_hot has 1.1 points over its limit here and 0.9 points in the 0.1 ns reference run of the same deck, and the retention current 0.75 uA under its limit here and 0.76 uA in its reference (doc/notes/convergence.md, sections Kit cells extracted and Retention deck at reltol=1e-4).

The stress maxima of the rows sit on the pump's discharge PMOS x20 (ND to E) or its x4 (F to NC). `make check` prints the device, terminal pair and time of each maximum.

Rows of the project's own, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Start-up, RSTN released at 1 us of the ramp, fast / retention (us) | at most 6 | 2.72 / 2.57 | 4.63 / 3.78 | 2.32 / 2.22 |
| VBB at every rising edge of READY, release at 2 us, fast / retention (V) | -0.75 to -0.65 | -0.685 / -0.685 | -0.672 / -0.679 | -0.703 / -0.712 |
| Same, release at 1 us (V) | -0.75 to -0.65 | -0.692 / -0.698 | -0.672 / -0.679 | -0.693 / -0.705 |
| Pump periods in the retention window | at least 1 | 1 | 2 | 1 |
| Pump periods in the retention phase of the whole sequence | at least 1 | 1 | 2 | 1 |
| Supply current in that phase, from a start at 0 V, worst 16 us window (uA) | at most 3 | 2.24 | | |
| Comparator clock pulses in each 16 CLK periods of steady retention | exactly 1 | 1 | 1 | 1 |
| Shortest comparator clock pulse in steady retention (ns) | at least 20 | 24.4 | 21.4 | 24.8 |

Rows of the drawn cells, each on a bench that holds its block alone (signoff/vbb_core.toml, same run):

| Row | Limit | Figure |
|---|---|---|
| Pump current into VBB at -0.70 V (uA) | at least 24 | 26.9 (ss_cold) to 63.4 |
| Comparator offset at VMID, 10 samples at each corner (mV) | -9.2 to 9.2, the 20 mV mismatch budget at VBB | -6.83 (ff_hot, sample 7) to 2.52 |
| Divider VMID at VBB = -8/7 VREF against its unit ratio (mV) | -2.3 to 2.3, the 5 mV budget at VBB | 0.11 at every corner; -1.72 to 0.94 over 10 samples |
| Clock driver dead time at ss_cold into the drawn ECG and pump (ns) | at least 3.5, the ECG pull-down's fall | 6.34 |
| Dead time less the ECG pull-down's fall (ns) | at least 0 | 0.55 (ff_hot) to 3.02 |

Four planted faults were caught in the same run: the pump drawn without its deep n-well (lvs reports VBB shorted to the VSS substrate), thin-oxide transfer NMOS in schematic and layout (the pump-down stress row reads 1.86 to 2.28 V), the divider's 7 and 8 units exchanged in schematic and layout (the model's retention level reads -0.547 to -0.535 V), and a prescaler that divides by 15 (the logic bench counts 2941 failures).

## Area

Areas of the drawn cells as `signoff run signoff/vbb_core.toml` reads them in the CI run:

| Cell | Size (um) | Area (um^2) |
|---|---|---|
| vbb_pump | 129.4 x 124.3 | 16079 |
| vbb_ecg | 53.5 x 23.1 | 1234 |
| vbb_cmp | 68.1 x 169.1 | 11517 |
| vbb_div | 64.6 x 171.9 | 11097 |
| vbb_clkdrv | 32.5 x 44.0 | 1431 |
| sum of the analog cells | | 41358 |
| vbb_ctrl (stock flow, die) | 50 x 50 | 2500 |

The cells are not yet assembled, so the sum holds no routing between them. The comparator's and the divider's heights are set by their rows of 158.5 um resistor units.

![vbb_pump](img/vbb_pump.png)

The comparator: the input pair's two rows of common-centroid units at the top left, the latch and logic rows under them, the replica's four MIM units at the bottom left, and the replica's row of 17 resistor units on the right (7 and 8 string units between two dummies):

![vbb_cmp](img/vbb_cmp.png)

The divider: one row of 15 interleaved string units (7 above VMID, 8 below) between two dummies, and the MIM column beside it:

![vbb_div](img/vbb_div.png)

The clock driver: three slabs of shared-diffusion rows, outputs at the bottom edge in the order P1, Q1, IA, IB, Q2, P2:

![vbb_clkdrv](img/vbb_clkdrv.png)

## Curves

`make datasheet-plots` draws these from the spec folder of a sign-off run (build/signoff/vbbgen/spec: the pump-down, start-up and retention waveforms, the model bench's output and values.csv) and from the output of `make sweeps`, with tools/datasheet_plots.py. The first four come from the CI run of revision de6b6a2, all five analog cells and every kit cell extracted. The unregulated sweep comes from an earlier revision, as its caption says.

Pump-down from 0 V in fast mode, transistors (core extracted) and the model fitted at the same corner. The grey band is the -0.75 to -0.65 V window. Every corner's pump-down stays inside it, with its lowest VBB between -0.699 V (ss_cold) and -0.730 V (tt):

![pump-down](img/pumpdown.png)

Mean level and efficiency in fast mode against load current. The lines are the model, the large dots the transistor rows at 20 uA (core extracted). The model curve is no rating (see Load ratings):

![load](img/load.png)

Supply current in retention at 5 nA, averaged over 800 ns frames (one decision each) from the retention bench (transistors, core extracted), against the model's 10 ms mean. The grey span is the 1 us of settling before the 16 us window. Each step up is a frame with a pump period:

![retention current](img/retention_current.png)

Start-up at tt from a 2 us VDD ramp with every node at 0, RSTN released at the end of the ramp (transistors, core extracted):

![start-up](img/startup.png)

Unregulated \|VBB\|/VDD against VDD with 1 uA of load, every run from 0 V (make sweeps on an earlier revision, doc/notes/unregulated-sweep.md; pump and ECG extracted, other blocks and the controller before routing from their schematics; not rerun here). The large dot is the stretch row, whose run starts the well at -0.95 V. Below its start-up supply the core never pumps and the divider lifts VBB a few tens of millivolts above 0, so the ratio reads negative:

![unregulated](img/unregulated.png)

## Start-up supply

From 0 V, with VDD ramped in 2 us and VREF at VDD (`make sweeps`, doc/notes/unregulated-sweep.md; pump and ECG extracted, the other blocks from their schematics), the core started at these supplies in an earlier revision (not rerun with the drawn comparator, divider and driver):

| Corner | Starts at | Does not start at |
|---|---|---|
| tt | 0.9 V | 0.85 V |
| ss_cold | 1.0 V | 0.95 V |
| ff_hot | 0.75 V | 0.7 V |

Below the threshold the comparator is never clocked (CMPCK stays low), so DEC keeps its power-up 0 and no period pumps. The cause was the kit's or2_2 that made ready_clk, whose two series HVT PMOS cannot lift its inner node at ss and 0 C (doc/notes/low-supply-stall.md). ready_clk now comes from an or2_1, and the sweep was not rerun. The model bench's fitted decision floor in the CI run of this revision, with the drawn comparator and the routed controller, is 0.900 V at tt, 1.006 V at ss_cold and 0.769 V at ff_hot, which leaves 94 mV below the specified supply range at ss_cold.

## Comparator noise

The input-referred noise below is an estimate from a .noise analysis at the start of integration (CMPCK high, outputs held at their reset level), integrated up to 1/(4 tdec), with the divider's kT/C counted for VMID and for its replica on the second input. It is not a transient noise simulation, because ngspice has none for a clocked circuit (`signoff sim signoff/vbbgen.toml cmp_noise --corner C --samples 0 --schematic` on an earlier revision, comparator and divider from their schematics, doc/notes/cmp-noise.md; the bench names schematic devices, so it runs only with --schematic):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| decision time used (ns) | 2.87 | 5.84 | 1.72 |
| noise at VMID (uV rms) | 152 | 151 | 174 |
| noise referred to VBB (uV rms) | 330 | 326 | 376 |

The VBB row takes 13/6 from VMID, the divider of that revision; the divider of 7 and 8 units gives 15/7, 1 % less. This is about a tenth of the comparator's offset at VBB (3.5 mV sigma: 1.62 mV at VMID over the 10 samples of core_cmp_offset at tt in the CI run, times 15/7), and six sigma of it takes under 5 % of the 50 mV that the level rows allow on either side of -0.70 V.

## Known limits

- The level error is untrimmed. Over 10 fixed-seed mismatch samples at tt the mean level spans -0.702 to -0.682 V in fast mode and -0.715 to -0.692 V in retention.
- A pump-down ends 0.5 to 1.5 pump steps past the switching point at -0.686 V; its lowest VBB in the pump-down runs is -0.730 V at tt and -0.726 V at ff_hot. The comparator's offset moves the switching point by up to 15 mV at VBB (the worst sample of its offset row, -6.83 mV at VMID, times 15/7), and no bench runs a pump-down with mismatch. Adding the two puts the lowest VBB of such a sample near -0.745 V, 5 mV inside the window; that is an estimate, not a run (doc/notes/ff-hot-overshoot.md).
- READY rises as the first pump-down crosses the switching point, so VBB at its rising edge lies above -0.70 V at tt and ss_cold: -0.672 to -0.712 V over the twelve start-up runs. At ss_cold in fast mode it rose with VBB at -0.672 V, 14 mV above the switching point. In an earlier revision, where it rose at -0.674 V, VMID read +1.8 mV at the deciding CMPCK edge, where the divider's ratio gives +5.8 mV at that VBB, while the well was still falling by about 5 mV a period. Where the missing 4 mV comes from (the divider's capacitive coupling during the fall, or the comparator's kick-back on VMID) was not traced; the row holds 22 mV of room.
- The efficiency at ff_hot lies 1.1 points above its 35 % limit in the CI run and 0.9 points in the 0.1 ns reference run of the same deck (doc/notes/convergence.md, Kit cells extracted). The controller's kit cells, simulated from their extracted layout, cost about 1.2 points there before the controller's switching was cut (doc/notes/ctrl-switching.md).
- The drawn comparator and clock driver cost about 3 points of fast-mode efficiency each against their schematics, from the wiring of nets that switch every period (doc/notes/cmp-layout.md, doc/notes/clkdrv-layout.md). The comparator's logic rows have since been redrawn, which cut its decision energy by 17 % (doc/notes/cmp-layout-energy.md).
- Magic counts the metal over metal inside a MIM as wiring, so the extracted pump carries about 3 % more capacitance on its plates than it has, and reads that much more current.
- The kit gives no Liberty view below 1.28 V, so static timing signs off the controller at 1.28 V (slow) and 1.95 V (fast) only, and at 1.1 V the controller's timing is not signed off as a whole. The transistor rows at ss_cold hold its comparator clock: in retention CMPCK carries exactly one pulse in every 16 CLK periods, the shortest 21.4 ns wide, as in its 0.1 ns reference (retention_cmpck_pulses and retention_cmpck_width).
