# Divider vias off the 5 nm grid

The first drawn divider failed LVS with VREF and VBB each missing a resistor end and the upper string broken at every metal 2 link, while the metal 1 links of the lower string matched.

The via stacks sat at the middle of the resistor pads, 80.2475 um from the row's centre line, which is off Magic's 5 nm grid. Each via1 was snapped to 0.26 x 0.255 um, under the cut size, so the GDS had no cut there and the metal 2 links were open.

We put the stacks at 80.25 um. Every via is now whole and LVS matches. Any via position computed from a generator's geometry should be checked against the grid.
