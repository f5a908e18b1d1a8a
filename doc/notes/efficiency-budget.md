# Efficiency budget at ff_hot

Efficiency is tightest at ff_hot (1.3 V, 70 C), where the ideal |VBB|/VDD is 54 %. At the first circuit the fast bench read 36.3 % there on the schematic, too close to the 35 % limit to survive the extracted wiring. The target for this revision was 40 % on the schematic at ff_hot, from a pump block that spends at most 1.12 units of supply charge per unit into VBB, a comparator of at most 2 uA at 20 MHz and a controller near 1.4 uA.

## Where the charge went

The pump block bench (VBB held at -0.70 V, every period pumped) at ff_hot spent 63.1 uA for 51.3 uA into VBB on the first circuit. With each group of devices on its own supply:

| Group | Share of the charge into VBB |
|---|---|
| flying-cap drivers, last stage (flying caps, bottom plates, wiring) | 1.057 |
| auxiliary-cap drivers (Q1, Q2) | 0.082 |
| flying-cap pre-drivers | 0.026 |
| ECG | 0.016 |
| IA and IB gates | 0.013 |
| dead-time replicas and latch | 0.021 |
| input inverter, low sense, PCK buffer of the bench | 0.017 |
| in all | 1.231 |

Note that the flying and auxiliary capacitors do not pass the large charges that an ammeter in series with them suggests. The trapezoidal integration rings on such a branch by about 13 uA every step, and its positive half reads 0.34 pC a period through a 1 pF auxiliary cap. Integrated over each edge alone, the auxiliary cap moves 51 fC, the load of its latch node. The supply currents are averages and carry no such error.

About 0.05 of the ratio was the estimated wiring of the pump and ECG and 0.02 the MIM bottom plates. The rest is the charge that the drivers and the ECG move every period whatever the flying caps carry, so the ratio falls when each period carries more charge.

## Changes

- Flying caps from 2.5 to 3.0 pF (two 1.5 pF units a branch), transfer NMOS from 2 to 2.2 um, so each period delivers about 20 % more charge for nearly the same overhead.
- Discharge PMOS standard Vt, 4.2/0.15 um, in place of lvt 5/0.35 um: a quarter of the gate charge on NC and ND for the same pump current at ss_cold, and 4.7 nA of idle leakage into VBB at ff_hot in place of about 0.28 uA.
- Auxiliary caps from 1 to 0.5 pF, and the Q1 and Q2 drivers (last stage 2.5/0.84 um, middle stage 1/0.42 um) scaled to the smaller latch-node load.
- Flying-cap pre-drivers at 0.8/0.42 and 2/0.6 um, and the IA and IB pull-ups at 1 um.
- Comparator at 0.124 pJ a decision at ff_hot in place of 0.203 pJ (see cmp-energy).
- The reservoir was stacked (cap_mim_m3_2 over cap_mim_m3_1, 40 pF) to hold the ripple that the larger flying caps raised. It costs no charge.

Changes that did not pay: a 5 fF replica load (0.002 of the ratio, for less dead time), and a smaller flying-cap last stage, which saved 0.01 of the ratio but cut the pump current at ss_cold from 31 to 25 uA.

## Result

Supply current at ff_hot, fast bench (20 uA load), each block on its own supply, averaged over the bench's window of whole limit cycles. The first column is the first circuit's schematic. The two others are this revision, on the schematic (`signoff sim ... fast --corner ff_hot --schematic`) and with the pump and ECG extracted (`signoff sim ... fast --corner ff_hot`), split by hand on a copy of each deck; the efficiency_pct of the last column is the CI run's, whose window the split copy shares.

| Block | First circuit (uA) | Schematic (uA) | Extracted (uA) |
|---|---|---|---|
| clock driver (with the flying caps) | 25.5 | 23.38 | 24.27 |
| ECG | 0.4 | 0.23 | 0.27 |
| comparator | 3.1 | 2.04 | 1.98 |
| controller | 1.1 | 1.11 | 1.06 |
| VREF | 0.24 | 0.24 | 0.24 |
| in all | 30.1 | 26.99 | 27.82 |
| efficiency_pct | 36.3 | 41.15 | 39.60 |

Against the budgets:

| Budget | Target | Schematic | Extracted |
|---|---|---|---|
| pump block supply ratio, pump block bench at ff_hot | 1.12 | 1.123 | 1.172 |
| comparator at 20 MHz, ff_hot | 2 uA | 1.91 uA in its bench, 2.04 uA in the loop | 1.98 uA in the loop |
| controller | about 1.4 uA | 1.11 uA | 1.06 uA (cells not extracted) |
| efficiency at ff_hot | 40 % | 41.15 % | 39.60 % |

The pump block's ratio meets its budget on the schematic only, and the extracted wiring adds 0.05. Most of that is the flying caps' bottom plates, 31 fF each in metal 3 over substrate (see core-layout), which the plan had put at 17 fF. The efficiency keeps 4.6 points over the limit on the extracted core at ff_hot, and 4.3 points at the worst skewed corner (fs at 70 C and 1.3 V, 39.34 %, see crossings).
