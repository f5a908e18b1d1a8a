# Port buffers rename the clock gate enables

The SDC finds the input of each clock gate by the net names of the RTL (READY, count_run, decide, pump). With the flow's default port buffering, the floorplan step put a buffer behind the output READY, so the flop's Q and the ready_clk gate moved to a new net (net5) and the port kept the name. The SDC read after the clock tree then stopped with "no pin of _18_ on READY".

The buffers it chose were also clkdlybuf4s50_1 delay cells, about 0.5 ns each, on DEC, MODE, RSTN, PCK and READY.

The block sits inside the generator, where its ports see short wires and loads of 15 fF at most, so the flow now runs with DONT_BUFFER_PORTS = 1. The enables keep their names through the flow, and a missing one stops the flow with an error rather than dropping a constraint.
