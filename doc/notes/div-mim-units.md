# Divider MIMs over the generator's size

The divider's schematic had single MIMs of 31.5 x 31.5 um (XCU), 28.1 x 31.5 um (XCL) and 54.6 x 54.6 um (XCD). The kit's Magic generator for cap_mim_m3_1 stops at 30 um a side and silently draws 30 um for anything longer, so a first drawn XCL came out 28.1 x 30 um, about 5 % short.

We split each capacitor into units 16 um wide, two to a row, with lengths chosen for the same total from the kit's area and perimeter terms (2 fF/um^2 and 0.38 fF/um):

| Capacitor | Before | Units | Total (fF) |
|---|---|---|---|
| XCU, VMID to VREF | 31.5 x 31.5, 2008 fF | 4 x 16 x 15.32 | 2009 |
| XCL, VMID to VBB | 28.1 x 31.5, 1793 fF | 4 x 16 x 13.66 | 1794 |
| XCD, VREF to VSS | 54.6 x 54.6, 6004 fF | 8 x 16 x 23.0 | 6007 |

XCL/XCU stays at 0.893, so the trim of the step response holds (see Divider layout, Step response). The same limit applies to every MIM over 30 um in the other cells' schematics.
