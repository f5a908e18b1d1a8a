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
| vbb_pump | circuits/vbb_pump.spice | two branches of 2.5 pF MIM flying cap, thick transfer NMOS in deep n-well (body on VBB) and thin lvt discharge PMOS; 20 pF reservoir; the parasitic npn of each transfer source |
| vbb_ecg | circuits/vbb_ecg.spice | PMOS latch on NC and ND, 1 pF auxiliary MIMs, two inverters with a thin switch and a thick cascode in each pull-up and a thick pull-down in an isolated p-well |
| vbb_clkdrv | circuits/vbb_clkdrv.spice | non-overlap phases from PCK; dead time from a replica of the ECG pull-down; flying-cap and auxiliary-cap drivers |
| vbb_cmp | circuits/vbb_cmp.spice | StrongARM with a PMOS input pair at 0 V common mode, NAND latch, replica of VMID's impedance on the second input |
| vbb_div | circuits/vbb_div.spice | 6 + 7 res_xhigh_po units of 0.5 MOhm from VREF to VBB, compensated with MIMs |
| vbb_ctrl | rtl/vbb_ctrl.sv | mode synchroniser, ripple divide-by-16, pump clock gate, comparator clock, READY; synthesised to sky130_fd_sc_hd and simulated as transistors |
| vbbgen | circuits/vbbgen.spice | top level |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.1 to 1.3 V | also ties the deep n-well |
| VSS | supply | 0 V | |
| VBB | output | -0.70 V | to the array's isolated p-well |
| VREF | input | 0.60 V | divider reference, about 0.2 uA |
| CLK | input | 20 MHz, 0 to VDD | |
| MODE | input | 0 to VDD | 1 fast, 0 retention; asynchronous, fast takes effect within 3 CLK periods |
| RSTN | input | 0 to VDD | active low |
| READY | output | 0 to VDD | set by the first decision after reset that finds VBB at the level once another has found it above; cleared only by RSTN |

## Results

All figures below come from the schematic (no layout is drawn yet) in the CI run of `signoff run signoff/vbbgen.toml` on this revision, at tt (1.2 V, 27 C), ss_cold (1.1 V, 0 C, high R and C) and ff_hot (1.3 V, 70 C, low R and C). The mismatch rows use 10 fixed-seed samples at tt. The specification holds pump-down time and efficiency to the extracted core, so those two rows are met on the schematic only.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Pump-down to -0.70 V within 50 mV (us) | at most 4 | 0.68 | 1.11 | 0.63 |
| Largest voltage on a 1.8 V device, pump-down (V) | at most 1.95 | 1.62 | 1.49 | 1.82 |
| Mean level, fast mode, 20 uA (V) | -0.75 to -0.65 | -0.703 | -0.697 | -0.708 |
| Same, 10 mismatch samples (V) | -0.75 to -0.65 | -0.717 to -0.695 | | |
| Ripple, fast mode, 20 uA (mV) | at most 80 | 51 | 29 | 46 |
| Efficiency, 35 kOhm (%) | at least 35 | 41.3 | 42.9 | 36.3 |
| Mean level, retention, 5 nA (V) | -0.75 to -0.65 | -0.717 | -0.710 | -0.721 |
| Same, 10 mismatch samples (V) | -0.75 to -0.65 | -0.730 to -0.706 | | |
| Retention supply current (uA) | at most 3 | 1.75 | | |
| Start-up from a 2 us ramp, fast / retention (us) | at most 6 | 2.97 / 2.82 | 3.78 / 3.28 | 2.87 / 2.77 |
| Largest voltage on a 1.8 V device, start-up (V) | at most 1.95 | 1.56 | 1.40 | 1.66 |
| Whole sequence, worst level error (mV) | at most 50 | 17.6 | 12.5 | 25.9 |
| Unregulated \|VBB\|/VDD, 1 uA (%), stretch | at least 90 | | 97.5 | |

The model, logic and flow rows are not built yet and stand in signoff/pending with the layout, the planned faults and the datasheet.

## Use

The project needs the machine's EDA tools on PATH (ngspice, Yosys with read_slang, Icarus Verilog), the SKY130 kit under $PDK_ROOT, Python 3 with the packages of requirements.txt, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Set up and build (the controller netlist and the benches' save list, in build/):

    python3 -m pip install -r requirements.txt && make

Run the tests and the sign-off, then print the pending list:

    make check

`make check` runs the Icarus testbench of the controller on the RTL and on the mapped gates, the pytest tests of the measurement scripts in tools/, and `signoff run signoff/vbbgen.toml`. One bench at one corner runs with `signoff sim signoff/vbbgen.toml BENCH --corner tt --samples 0`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | hand-written SPICE of every analog block and the top level |
| rtl/ | the controller and its synthesis script |
| benches/ | ngspice testbenches, the gain-cell array load model and the common device-under-test wrapper |
| tools/ | measurement scripts (raw-file reader, settling and window figures, device stress) and the netlist writer |
| tests/ | pytest tests of the scripts, their own decks in tests/cases, and the controller's Icarus testbench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and design notes |
