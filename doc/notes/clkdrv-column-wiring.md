# Wiring of the three-slab clock driver

The clock driver was redrawn in three slabs to cut its longest tracks to about a third. The longest metal 3 track fell from 62 um to 17 um, but the wiring of the long nets fell by only a quarter to a half (pd 24 to 17.6 fF, PCK 20 to 17.5 fF, pb 19 to 15.9 fF). With the first drawing's sizes the dead time at ss_cold was still 6.86 ns (IA to P2), against 4.4 ns for the schematic driver, and the pump current 26.15 uA.

## Cause

Most of the wiring is in the columns, not in the tracks. Each device has its own guard ring, its gate is contacted at both ends, and its gate line runs on metal 2 beside its drain line to the channel. That adds about 2 fF to a gate net for every device it reaches, whatever the floorplan. PCK reaches eight devices, among them the thick replica ra, whose gate turns on late on PCK's slowed edge. With PCK's wiring removed from the extracted netlist, ra fell 2.2 ns after PCK instead of 4.1 ns.

## Fix

- The IA and IB gates moved into the middle slab, so PCK and pb reach only the upper two slabs.
- The replica is 1.5 um wide and the latch 3 x the schematic's, which brought the dead time at ss_cold to 5.56 ns and the pump current to 28.0 uA.

Contacting each gate at the channel end only was tried and broke LVS, because the generator then draws a smaller guard ring and the script's ring geometry no longer met it. A drawing with shared diffusion and one guard ring per row was not tried.
