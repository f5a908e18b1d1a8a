# Extracted comparator too slow for the offset bench

The schematic carried 1 to 3 fF of estimated wiring on each inner net. The first drawn comparator, whose nets left every channel for spines at the block's edges, carried 21 to 29 fF on p1, p2, out1, out2, setb, rstb and tailg. Its decision time with 1 mV at VMID rose from 2.6 to 9.4 ns at tt. At ss_cold the offset bench, which read DEC 19 ns after the clock edge, found no decision and reported no switching point.

A schematic copy with capacitors added one net at a time showed where the time went (ss_cold, -1 mV at VMID, delay from CMPCK to the first of SETB and RSTB falling, 5.0 ns without them): 12 fF on out1 and out2 added 4.1 ns, 25 fF on p1 and p2 3.6 ns, the tail nets 1.5 ns, and setb and rstb 0.35 ns.

The changes, each checked for DRC, LVS and offset:

- Columns at empty PMOS places join the latch nets across rows next to their devices, in place of spines (out1 and out2 at 11 to 13 fF, 7.4 ns at tt).
- Sources on VDD and VSS tie to their own rings on metal 1, which removed two supply tracks from each channel.
- The input pair became two-finger units sharing their drain, in two rows of 8 places, and p1 and p2 rise through gaps in the pair rows from the cross PMOS sources (p1 and p2 at 14.5 fF, 6.4 ns at tt).
- A core row holds both cross pairs, the resets and the output inverters, so out1 and out2 use two channels and a short column (8 fF, 5.7 ns at tt).

The extracted comparator now decides in 5.7 ns at tt, 14.1 ns at ss_cold and 3.2 ns at ff_hot. It is still two to three times slower than the schematic with its estimates: the 24 pair fingers with their rings and dummies carry far more than the 2 fF estimated for p1 and p2. The offset bench now reads DEC at 34 ns, 20 ns after the clock edge at ss_cold and just before CMPCK falls, so a decision may use the whole clock-high phase. In the loop CMPCK rises 3.8 ns after CLK falls at ss_cold (cmp-design), so by this delay DEC is final about 18 ns after CLK falls, and the controller samples it 25 ns after CLK falls. The loop itself was not run at ss_cold on the drawn comparator.
