# Comparator clock too slow at ss_cold

With CMPCK taken straight from the mapped logic, Yosys merged CLK and the count decode into one nor4_1 that drove the comparator. Its four series PMOS are weak at ss_cold (1.1 V, 0 C), so CMPCK rose 7.6 ns after the falling CLK edge with an 11 ns rise time into 8 fF. That leaves the comparator little of the 25 ns low phase, and DEC would no longer be settled about 8 ns after the falling edge.

We now compute `decide` first and merge it with CLK in a kit nor2b_1 followed by a clkbuf_1, both instantiated in the RTL for synthesis. CMPCK rises 3.8 ns after CLK falls at ss_cold (rise time 2.4 ns) and 0.85 ns at tt. The two cells cost about 28 nA in retention at tt.
