source [file join [file dirname [info script]] stage.tcl]

# The tree builder moves CLK on each gate that it drives to a buffer, which a dont_touch forbids.
unset_dont_touch [get_cells {cmpck_gate sync_gate sync_clear_gate count_clock_gate ready_clock_gate}]

# No clock tree. The block holds 16 clock sinks within 40 um, where the wires skew CLK by a few
# picoseconds, while every tree buffer toggles at 20 MHz in every mode and costs about
# 0.15 uA of supply current against the 3 uA retention budget.
set_cts_config -skip_nets {CLK ready_clk count_clk sync_clk}
