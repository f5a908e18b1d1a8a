# Unregulated generator against supply, from 0 V

With VREF at VDD the comparator always finds VBB above the level, so every period pumps and VBB settles where the pump's output meets the load. The unregulated_start bench measures that level from a cold start. It has the circuit and the 1.5 MOhm load of the unregulated bench (1 uA in all near -1 V, with the divider), but every node starts at 0 V. VDD, VREF and MODE ramp from 0 over 2 us, as in the start-up bench, because that is closer to a real power-up than a step. RSTN is released at the end of the ramp, and the run lasts 20 us.

The bench prints three figures:

| Figure | Meaning |
|---|---|
| vbb_ratio_pct | mean \|VBB\| over 19 to 20 us, over VDD |
| dvbb_last_us_mv | VBB at 20 us minus VBB at 19 us, both at the same clock phase |
| iload_ua | current in the load resistor and the divider over the same microsecond |

## Results

`make sweeps` runs, for C in tt, ss_cold and ff_hot, one corner at a time:

    signoff sim -j 1 signoff/vbbgen.toml unregulated_start --corner C --at vdd=0.7,0.8,0.9,1.0,1.1,1.2,1.3 --samples 0 --out build/sweeps/C

and keeps the printed output of each corner in build/sweeps/unregulated_C.txt. For this note tt ran with SWEEP_JOBS=1 and ss_cold and ff_hot with SWEEP_JOBS=2 (`make sweeps SWEEP_CORNERS="ss_cold ff_hot" SWEEP_JOBS=2`). The sim reports "Schematic of sky130_fd_sc_hd__clkbuf_4, vbb_clkdrv, vbb_div, vbb_cmp, sky130_fd_sc_hd__inv_1 and 11 more", the other eleven being kit cells of the controller and the CMPCK driver. The pump and the ECG are simulated from their drawn layout, extracted by Magic with capacitance only, as signoff/vbbgen.toml configures them. The clock driver, comparator, divider and controller are simulated from their schematics.

vbb_ratio_pct (%):

| VDD (V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.7 | -4.0, no start | -3.7, no start | -4.5, no start |
| 0.8 | -4.0, no start | -3.6, no start | 95.9 |
| 0.9 | 86.5 | -3.5, no start | 97.6 |
| 1.0 | 97.4 | 78.0 | 98.0 |
| 1.1 | 98.1 | 97.4 | 98.1 |
| 1.2 | 98.3 | 98.2 | 98.2 |
| 1.3 | 98.4 | 98.5 | 98.3 |

Wherever the core starts, VBB changed by less than 0.04 mV over the last microsecond, except in the first point above each start-up threshold, where it still settles:

| Corner, VDD | dvbb_last_us_mv | VBB at 20 us (V) |
|---|---|---|
| tt, 0.9 V | -2.24 | -0.779 |
| ss_cold, 1.0 V | -3.04 | -0.781 |
| ff_hot, 0.8 V | -0.21 | -0.767 |
| ff_hot, 0.75 V (extra run below) | -2.93 | -0.613 |

These ratios are therefore below their final values, by a few tenths of a percent judging from the rate. The extra run at ff_hot and 0.75 V read 81.5 %. iload_ua ranged from 0.76 uA (ss_cold, 1.0 V) to 1.32 uA (ff_hot, 1.3 V), because the load is a resistor.

## Lowest start-up supply

| Corner | Starts at | Does not start at | Extra run |
|---|---|---|---|
| tt | 0.9 V | 0.85 V | `signoff sim signoff/vbbgen.toml unregulated_start --corner tt --at vdd=0.85 --samples 0 --out build/sweeps/refine_tt` |
| ss_cold | 1.0 V | 0.95 V | `signoff sim signoff/vbbgen.toml unregulated_start --corner ss_cold --at vdd=0.95 --samples 0 --out build/sweeps/refine_ss_cold` |
| ff_hot | 0.75 V | 0.7 V | `signoff sim signoff/vbbgen.toml unregulated_start --corner ff_hot --at vdd=0.75 --samples 0 --out build/sweeps/refine_ff_hot` |

In every run that did not start, DEC stayed at 0 and PCK never rose after RSTN was released, so the controller skipped every period and the pump never ran. A copy of the ss_cold 0.9 V deck that also saved the comparator's nodes over 3 us (run directly with ngspice) showed that CMPCK never rose either. The comparator was never clocked and kept its power-up DEC of 0. Whether the controller's logic or the CLK buffer stops at that supply was not traced. Above the threshold DEC was set within 0.13 us of the release at every corner.

Where the core does not start, VBB is not held. The divider feeds it from VREF at VDD into the 1.5 MOhm load, so VBB was still rising, at 0.7 to 1.1 mV/us, when it read +26 to +34 mV at 20 us, and the ratio reads negative.

## Notes

- At ss_cold and 1.1 V the bench reads 97.4 %, against 96.3 % for the stretch row of the unregulated bench (vbbgen, section Results), which starts the well at -0.95 V and averages 3 to 4 us. The two benches were not compared further.
- The 0.5 ns time step is that of the other top-level benches, and was not varied here.
