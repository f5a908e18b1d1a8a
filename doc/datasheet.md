# vbbgen datasheet

vbbgen holds the isolated p-well of a gain-cell eDRAM's write transistors at -0.70 V, so that their threshold rises and a stored level lasts longer between refreshes. It runs from a 1.1 to 1.3 V supply over 0 to 70 C in SKY130, with a 20 MHz clock and a 0.60 V reference. In fast mode it pumps the well down after wake-up and carries a 20 uA load. In retention mode it decides one clock period in 16 and holds the level on about 1.5 uA of supply current.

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
| vbb_clkdrv | non-overlap phases from PCK, flying-cap and auxiliary-cap drivers | schematic with estimated wire loads |
| vbb_cmp | clocked StrongARM comparator, NAND latch | schematic |
| vbb_div | 6 + 7 units of res_xhigh_po (6.5 MOhm), compensated with MIMs | schematic |
| vbb_ctrl | mode synchroniser, divide-by-16 prescaler, pump clock gate, comparator clock, READY | sky130_fd_sc_hd netlist from Yosys, as transistors |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.1 to 1.3 V | also biases the deep n-wells |
| VSS | supply | 0 V | substrate |
| VBB | output | -0.70 V | to the array's isolated p-well |
| VREF | input | 0.60 V | divider reference, 0.2 uA |
| CLK | input | 20 MHz, 0 to VDD | |
| MODE | input | 0 to VDD | 1 fast, 0 retention; asynchronous, fast mode within 3 CLK periods |
| RSTN | input | 0 to VDD | active low, asynchronous |
| READY | output | 0 to VDD | set once VBB has been found above the level and then at it; cleared only by RSTN |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.1 | 1.2 | 1.3 | V |
| Temperature | 0 | 27 | 70 | C |
| CLK frequency | | 20 | | MHz |
| VREF | | 0.60 | | V |
| Well load, fast mode | | 20 (35 kOhm) | 30 (model only) | uA |
| Well load, retention mode | | 5 (140 MOhm) | | nA |
| Well capacitance (array and routing) | | 50 | | pF |
| VDD ramp at start-up | | 2 | | us |

Every result below holds at three corners: tt (1.2 V, 27 C, typical resistors and capacitors), ss_cold (slow devices, 1.1 V, 0 C, high R and C) and ff_hot (fast devices, 1.3 V, 70 C, low R and C).

## Results

Every figure below, and every curve but the supply sweep, comes from one CI run (`.ci/run` on a clean clone, which calls `signoff run signoff/vbb_core.toml` and `signoff run signoff/vbbgen.toml`) of revision b6704a8. It has the circuits, layout scripts, benches and model of this revision. The later commits shortened the transistor pump-down inside the model bench to 3.5 us (saving VBB alone), added benches that no row uses, and added this datasheet. The CI run of the revision that added the datasheet ended in SIGNOFF PASS for both configurations with the same fault figures. In the transistor rows vbb_pump and vbb_ecg are simulated from their drawn layout, extracted by Magic with capacitance only, and the clock driver, comparator, divider and controller from their schematics with estimated wire loads, so signoff labels these rows "met on the schematic". The model rows come from the real-number model fitted at the same corner (doc/notes/model.md). The mismatch rows use 10 fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| Pump-down to -0.70 V within 50 mV, fast mode, 50 pF (us) | at most 4 | 0.78 | 1.51 | 0.66 | transistors, core extracted |
| Largest voltage on a 1.8 V device, pump-down (V) | at most 1.95 | 1.63 | 1.60 | 1.69 | transistors, core extracted |
| Mean level, fast mode, 20 uA (V) | -0.75 to -0.65 | -0.705 | -0.699 | -0.706 | transistors, core extracted |
| Same, 10 fixed-seed mismatch samples (V) | -0.75 to -0.65 | -0.714 to -0.700 | | | transistors, core extracted |
| Ripple, fast mode, 20 uA (mV peak to peak) | at most 80 | 38 | 22 | 55 | transistors, core extracted |
| Efficiency, 35 kOhm (%) | at least 35 | 43.6 | 44.4 | 39.6 | transistors, core extracted |
| Mean level, retention, 5 nA (V) | -0.75 to -0.65 | -0.717 | -0.710 | -0.719 | transistors, core extracted |
| Same, 10 fixed-seed mismatch samples (V) | -0.75 to -0.65 | -0.726 to -0.706 | | | transistors, core extracted |
| Retention supply current, 16 us (uA) | at most 3 | 1.53 | | | transistors, core extracted |
| Start-up from a 2 us ramp, fast / retention (us) | at most 6 | 3.07 / 2.92 | 4.48 / 3.73 | 2.87 / 2.77 | transistors, core extracted |
| Largest voltage on a 1.8 V device, start-up (V) | at most 1.95 | 1.87 | 1.33 | 1.64 | transistors, core extracted |
| Whole sequence, worst level error (mV) | at most 50 | 16.4 | 9.0 | 21.0 | transistors, core extracted |
| Unregulated \|VBB\|/VDD at 1.1 V, 1 uA (%), stretch | at least 90 | | 96.3 | | transistors, core extracted |
| Pump-down, model against transistors (%) | at most 15 | 0.19 | 2.36 | 2.60 | model |
| Retention supply current, 10 ms (uA) | at most 3 | 1.55 | | | model |
| Mean level, retention, 10 ms (V) | -0.75 to -0.65 | -0.713 | -0.707 | -0.716 | model |
| Failed checks of the logic bench | 0 | 0 | | | RTL and gates around the model |
| Unknown outputs after reset | 0 | 0 | | | RTL and gates |
| Violations after routing | 0 | 0 | | | routed controller |
| Setup slack, slow / fast Liberty (ns) | at least 0 | 6.27 / 9.65 | | | routed controller |
| Hold slack, slow / fast Liberty (ns) | at least 0 | 1.72 / 0.14 | | | routed controller |

The 1.87 V of the start-up stress row at tt falls on an inner node of the comparator's tail gate in one decision, and is an artefact of the 0.5 ns time step. The same deck with a 0.1 ns step, or with reltol=1e-4, reads 1.46 V (doc/notes/transient-step.md).

Rows of the project's own, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Start-up, RSTN released at 1 us of the ramp, fast / retention (us) | at most 6 | 2.72 / 2.57 | 4.38 / 3.63 | 2.37 / 2.22 |
| VBB at every rising edge of READY, release at 2 us (V) | -0.75 to -0.65 | -0.704 / -0.714 | -0.688 / -0.693 | -0.701 / -0.711 |
| Same, release at 1 us (V) | -0.75 to -0.65 | -0.703 / -0.714 | -0.691 / -0.701 | -0.720 / -0.711 |
| Pump periods in the retention window | at least 1 | 1 | 2 | 2 |
| Pump periods in the retention phase of the whole sequence | at least 1 | 1 | 2 | 2 |
| Pump current into VBB at -0.70 V, drawn core alone (uA) | at least 24 | 53.9 | 29.3 | 63.5 |

Four planted faults were caught in the same run: the pump drawn without its deep n-well (lvs reports VBB shorted to the VSS substrate), thin-oxide transfer NMOS in schematic and layout (the pump-down stress row reads 1.87 to 2.29 V), the divider's 6 and 7 units exchanged (the model's retention level reads -0.536 to -0.524 V), and a prescaler that divides by 15 (the logic bench counts 2976 failures).

## Area

| Cell | Size (um) | Area (um^2) |
|---|---|---|
| vbb_pump | 129.4 x 124.3 | 16079 |
| vbb_ecg | 53.5 x 23.1 | 1234 |
| vbb_ctrl (stock flow, die) | 50 x 50 | 2500 |

The clock driver, comparator and divider are not drawn yet. The divider's res_xhigh_po units (13 of 0.69 x 158.5 um) and its three MIMs (2.0, 1.8 and 6.0 pF) will dominate their area.

![vbb_pump](img/vbb_pump.png)

## Curves

`make datasheet-plots` draws these from the spec folder of the CI run (build/signoff/vbbgen/spec: the pump-down, start-up and retention waveforms, the model bench's output and values.csv) and from the output of `make sweeps`, with tools/datasheet_plots.py.

Pump-down from 0 V in fast mode, transistors (core extracted) and the model fitted at the same corner. The grey band is the -0.75 to -0.65 V window:

![pump-down](img/pumpdown.png)

Mean level and efficiency in fast mode against load current. The lines are the model, the large dots the transistor rows at 20 uA (core extracted). The model reads 1 to 1.3 points of efficiency high at 20 uA:

![load](img/load.png)

Supply current in retention at 5 nA, averaged over 800 ns frames (one decision each) from the retention bench (transistors, core extracted), against the model's 10 ms mean. The grey span is the settling time before the 16 us window. Each step up is a frame with a pump period:

![retention current](img/retention_current.png)

Start-up at tt from a 2 us VDD ramp with every node at 0, RSTN released at the end of the ramp (transistors, core extracted):

![start-up](img/startup.png)

Unregulated \|VBB\|/VDD against VDD with 1 uA of load, every run from 0 V (make sweeps, doc/notes/unregulated-sweep.md; pump and ECG extracted, other blocks schematic). The large dot is the stretch row, whose run starts the well at -0.95 V. Below its start-up supply the core never pumps and the divider lifts VBB a few tens of millivolts above 0, so the ratio reads negative:

![unregulated](img/unregulated.png)

## Start-up supply

From 0 V, with VDD ramped in 2 us and VREF at VDD (`make sweeps`, doc/notes/unregulated-sweep.md; pump and ECG extracted, the other blocks from their schematics), the core starts at these supplies:

| Corner | Starts at | Does not start at |
|---|---|---|
| tt | 0.9 V | 0.85 V |
| ss_cold | 1.0 V | 0.95 V |
| ff_hot | 0.75 V | 0.7 V |

Below the threshold the comparator is never clocked (CMPCK stays low), so DEC keeps its power-up 0 and no period pumps. Whether the controller's cells or the CLK buffer stop there has not been traced. The lowest start at ss_cold leaves 0.1 V below the specified supply range.

## Comparator noise

The input-referred noise below is an estimate from a .noise analysis at the start of integration (CMPCK high, outputs held at their reset level), integrated up to 1/(4 tdec), with the divider's kT/C counted for VMID and for its replica on the second input. It is not a transient noise simulation, because ngspice has none for a clocked circuit (`signoff sim signoff/vbbgen.toml cmp_noise --corner C --samples 0`, comparator and divider from their schematics, doc/notes/cmp-noise.md):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| decision time used (ns) | 2.87 | 5.84 | 1.72 |
| noise at VMID (uV rms) | 152 | 151 | 174 |
| noise referred to VBB (uV rms) | 330 | 326 | 376 |

This is about a twentieth of the comparator's offset at VBB (6.9 mV sigma), and six sigma of it takes under 5 % of the 50 mV that the level rows allow on either side of -0.70 V.

## Known limits

- The level error is untrimmed. Over 10 fixed-seed mismatch samples at tt the mean level spans -0.714 to -0.700 V in fast mode and -0.726 to -0.706 V in retention.
- Magic counts the metal over metal inside a MIM as wiring, so the extracted pump carries about 3 % more capacitance on its plates than it has, and reads that much more current.
- The kit gives no Liberty view below 1.28 V, so the controller's timing is signed off at 1.28 V (slow) and 1.95 V (fast). At 1.1 V it is covered by the transistor-level benches at ss_cold, not by static timing.
