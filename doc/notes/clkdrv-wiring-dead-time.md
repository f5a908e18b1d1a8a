# Dead time of the first drawn clock driver

The first drawing of vbb_clkdrv matched its schematic in LVS, but its dead time at ss_cold was 13.6 ns from IA to P2 and 17.0 ns from IB to P1, against 4.4 ns for the schematic on the same extracted ECG and pump (benches/clkdrv.spice). P2 moved 20 ns after PCK rose, most of the 25 ns half period.

## Cause

The schematic sized the replicas, the latch and the first stages for wire estimates of 1 to 2 fF a net. Drawn in one row with the MIM units at one end, the replica nodes carried 11 fF of wiring each on top of the 9.5 fF MIM, and pd, pdb, pb and PCK carried 20 to 27 fF. Each column's gate reaches the channel from both rows, so every gate net has a metal 2 line across the whole channel, and long nets couple to their neighbours along the tracks.

## Fix

- The replica loads moved next to the replicas, and the small devices stand at the channel edge. That took 15 % off the wiring of most nets.
- The replica NMOS is 1 um wide, which restores the schematic's load per um of pull-down with the drawn load.
- The input inverter, the latch and the first stage of each flying-cap driver are doubled.

The dead time at ss_cold is now 7.6 ns (IA to P2) and 8.6 ns (IB to P1). That is still 3 ns more than the schematic's, and it costs 4.7 uA of pump current at ss_cold (see Drawn clock driver).
