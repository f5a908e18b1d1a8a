# Clock gate enables and the borrowing pump latch

OpenSTA infers a clock gating check only where the master clock passes through the gate, and a generated clock on the gate's output stops it there. Once ready_clk and count_clk are generated clocks on their gates' outputs, no gate of the controller gets a check. Even without any generated clock, only the count_clk gate got one. The enables were then untimed.

Every enable changes just after a rising CLK edge (or, for the pump latch, while CLK is low) and must settle before the gate lets the clock through. The SDC therefore sets a maximum delay of half a period (25 ns) to the enable pin of each gate, found from the RTL net names. OpenROAD warns that these internal pins are not valid endpoints (STA-1551), but it times them as path-delay endpoints. The hold side of the enables is not checked.

The pump latch is open while CLK is low, and DEC arrives 15 ns after the falling edge, so the latch always borrows. OpenSTA then reports exactly zero slack at its D pin, and the worst setup slack of the block read 0.00 ns whatever the margin. The margin moves to the path that leaves the latch, which ends at the PCK gate's enable (6.27 ns at the slow corner). flow/report.tcl skips a latch check that is met and counts a negative one.
