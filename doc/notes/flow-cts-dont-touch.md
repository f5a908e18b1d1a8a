# Comparator clock gate marked dont_touch stops the clock tree

The RTL instantiates the comparator clock gate (cmpck_gate, nor2b_1) and its driver (cmpck_driver, clkbuf_1) by name, and the flow must neither resize nor remove them. We first marked both dont_touch for the whole flow. The clock-tree step then stopped with ODB-0370 (attempt to disconnect term A of dont_touch instance cmpck_gate), because the tree builder moves every CLK sink, the gate's A pin among them, onto a buffer of its own.

The mark is now set before every stage that sizes or legalises cells (flow/stage.tcl) and lifted only for the clock-tree step (flow/pre_cts.tcl). post_cts.tcl sets it again before timing repair. flow/flow.py checks that both instances are still a nor2b_1 and a clkbuf_1 in the synthesised and in the final netlist.

The controller now instantiates more kit cells by name (Controller switching current with its cells extracted): the comparator clock gate is now a nor2b_2 with no driver behind it, and the prescaler and READY clock gates, the synchroniser's clock request latch and AND gate and the three gates on DEC joined it. All of them are marked in flow/stage.tcl. Those with CLK on an input are lifted for the clock-tree step, and flow/flow.py checks that each of them keeps its cell in both netlists.
