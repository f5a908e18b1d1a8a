# Pump-down overshoot at ff_hot

With all five analog cells extracted, the CI run read two rows wrong at ff_hot. The whole sequence set READY with VBB at -0.756 V, so its level error reads 999 mV, and the transistor pump-down of the model bench still sat at -0.753 V when its 2.5 us run ended, so the agreement row has no figure. The pump-down row itself is met at 3.55 us, but only because VBB climbs back into the window at 3.65 us.

## Cause

The pump-down at ff_hot went from 0 V to -0.757 V, 54 mV past the switching point. At 1.3 V one pumped period moves VBB by 34 to 40 mV near the level. The comparator samples VMID as CLK falls, after the period's first half-transfer and before its second, and its decision acts one period later. A decision taken just above the switching point therefore lets one more whole period and the half-transfer in flight through, about 1.5 steps, and where the last sample lands relative to the switching point is a matter of phase.

We ran the pump-down deck at ff_hot with each of the three new cells in turn taken from its schematic (`signoff sim` with a copy of signoff/vbbgen.toml that drops one [[cell]] block):

| Cells extracted | VMID at the sample at 0.846 us (mV) | Decision | Lowest VBB (V) | t_pumpdown_us |
|---|---|---|---|---|
| all five | -1.31 | pump | -0.7574 | 3.547 |
| comparator from its schematic | -2.84 | stop | -0.7246 | 0.658 |
| divider from its schematic | not read | not read | not read | 3.697 |
| clock driver from its schematic | not read | not read | not read | 0.655 |

The extracted comparator switches at -1.33 mV at ff_hot (the model bench's fit), 1.1 mV below the schematic's, and the drawn driver shifts the transfer's timing. Either change alone moves the last sample across the switching point. The earlier revisions passed this row by the same luck of phase.

## What it means

At ff_hot the worst phase ends a pump-down about 1.5 steps past the switching point, about -0.755 V with the switching point at -0.703 V, and comparator mismatch adds up to 20 mV either way. The level budget does not hold a 55 mV overshoot at that corner. A fix has to shorten the step near the level, or let the decision see the whole transfer (a comparator clock that follows the falling-edge transfer, which costs decision time at ss_cold). Neither was tried here. Both rows stand in signoff/pending.
