# Removal checks on the prescaler reset

count_rstn (RSTN and count_run) clears the ripple prescaler. Timed on the mapped netlist at the slow corner, its release failed the removal check at all four stages, by up to 6.87 ns at count[3], against the edge of each stage's clock at the same rising CLK edge.

These edges cannot occur. count_run rises just after a rising CLK edge, while CLK is high, and the same count_run holds count_clk low until then, so count[0] sees no edge at that instant. The later stages are clocked by count[0] to count[2], which are held clear until the release. The first edge after the release comes one CLK period later, and the recovery checks against it pass with more than 40 ns to spare.

The SDC sets a false path for hold through count_rstn and keeps its recovery checks. The RTL is unchanged.
