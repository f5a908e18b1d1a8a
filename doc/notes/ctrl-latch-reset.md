# Pump latch reset lost with read_slang

Read with `read_slang`, the pump latch with its asynchronous reset came out as a plain latch whose enable was `not CLK or not RSTN` and whose data input was gated by RSTN. That puts RSTN into the enable of a clock gate, and Yosys then picked the isolation latch (lpflow_inputisolatch_1) for it.

Read with `read_verilog -sv`, the same code gives a latch with a reset, mapped onto dlrtn_1 with GATE_N on CLK and RESET_B on RSTN. rtl/synth.tcl uses `read_verilog -sv`, and the low-power isolation cells are kept out of the mapping.
