# Dead time from a replica, and the flying-cap low sense

The first clock driver spaced the dead-time events with two long-channel inverters. In the pump block bench at tt (`signoff sim signoff/vbbgen.toml pumpblk`, schematic) the delay was 5 ns after PCK rose and 8.5 ns after it fell, because the slow edge of the first stage met the second stage's threshold at different points. A fixed delay also tracks the thin inverters, not the thick NMOS that pulls NA or NB down to its latch node, which is the event the flying caps must wait for.

We replaced it with a replica of that pull-down: a thick NMOS at the same gate drive, with twice the load per um, on each edge of PCK, feeding a NAND set-reset latch. At ss_cold NA now reaches 0 just before the flying caps move (about 4.5 ns after PCK), and the spacing shortens with the pull-down at the fast corner.

The same bench showed E's transfer window at ss_cold cut to 6 ns. IB waited for P1 to be sensed low by an inverter with a 0.42/1 um pull-up, which at ss_cold rose 14 ns after P1 had fallen. A 0.42/0.15 um pull-up with a 1 um pull-down still trips near 0.3 V and opens the window 2 ns after the edge, so the window is now 19 ns at ss_cold.
