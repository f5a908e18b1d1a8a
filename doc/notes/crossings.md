# Crossings of the corners

The three sign-off corners pair slow devices with low supply and cold, and fast devices with high supply and heat. We ran each block's shortest bench once more at the crossings that the specification's ranges also allow:

| Crossing | Devices | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss, 1.3 V | ss | 1.3 V | 0 C | high |
| ff, 1.1 V | ff | 1.1 V | 70 C | low |
| ss, low R and C | ss | 1.1 V | 0 C | low |
| ff, high R and C | ff | 1.3 V | 70 C | high |

Each run is the deck that `signoff sim` wrote for ss_cold or ff_hot, copied and run by hand with ngspice and signoff's own .spiceinit, with the supply parameter or the resistor and capacitor corner files changed. No block stopped working and no figure crossed a limit, so no new row was needed.

## Pump block (drawn pump and ECG extracted, clock driver schematic)

benches/pumpblk.spice from `signoff sim signoff/vbb_core.toml pumpblk`, VBB held at -0.70 V, every period pumped. The row core_pump_current asks for at least 24 uA.

| Run | ipump_ua | supply_ratio | residual (mV) | latch low (V) | dead_time_ns | idle_na |
|---|---|---|---|---|---|---|
| ss_cold | 29.25 | 1.344 | 105.4 | -0.99 | 1.98 | 0.006 |
| ff_hot | 63.47 | 1.172 | 7.9 | -1.17 | 0.45 | 4.67 |
| ss, 1.3 V | 70.43 | 1.151 | 49.2 | -1.19 | 1.05 | 0.006 |
| ff, 1.1 V | 39.47 | 1.234 | 19.3 | -0.99 | 0.74 | 4.67 |
| ss, low R and C | 26.38 | 1.368 | 100.2 | -0.97 | 1.89 | 0.006 |
| ff, high R and C | 76.88 | 1.143 | 15.3 | -1.19 | 0.45 | 4.67 |

The lowest pump current is 26.4 uA, with ss devices and low MIM capacitance, against the 20.2 uA that fast mode needs. The dead time stays positive (0.45 ns at the least), and the latch nodes reach at least 88 % of VDD below 0.

## Comparator (schematic)

benches/cmp.spice from `signoff sim signoff/vbbgen.toml cmp`, offset at VBB from -0.70 V, decision with 1 mV at VMID.

| Run | offset_mv | tdec_ns | kick_fast_mv | e_dec_pj | dec_errors |
|---|---|---|---|---|---|
| ss_cold | -0.40 | 5.86 | 0.51 | 0.068 | 0 |
| ff_hot | -0.51 | 1.51 | 0.99 | 0.124 | 0 |
| ss, 1.3 V | -0.51 | 2.73 | 0.68 | 0.108 | 0 |
| ff, 1.1 V | -0.52 | 2.37 | 0.76 | 0.084 | 0 |
| ss, low R and C | -0.42 | 5.62 | 0.65 | 0.069 | 0 |
| ff, high R and C | -0.43 | 1.63 | 0.77 | 0.119 | 0 |

## Controller (schematic)

benches/ctrl.spice from `signoff sim signoff/vbbgen.toml ctrl`. Every crossing counted 10 pump periods in fast mode and 3 in retention, and set READY after five decisions.

| Run | t_ready_ns | idd_ret_ua |
|---|---|---|
| ss_cold | 295.0 | 1.061 |
| ff_hot | 289.0 | 1.532 |
| ss, 1.3 V | 290.3 | 1.334 |
| ff, 1.1 V | 289.7 | 1.206 |
| ss, low R and C | 295.0 | 1.061 |
| ff, high R and C | 289.0 | 1.532 |

## Efficiency at the skewed process corners

The efficiency row is tightest at ff_hot, so we also ran the fast bench with sf and fs devices at 70 C and 1.3 V (low R and C, as ff_hot), on the extracted core.

| Run | efficiency_pct | vbb_mean_v | vbb_ripple_mv |
|---|---|---|---|
| ff_hot (CI run) | 39.60 | -0.7060 | 55.1 |
| sf, 70 C, 1.3 V | 40.03 | -0.7082 | 49.5 |
| fs, 70 C, 1.3 V | 39.34 | -0.7079 | 51.6 |
