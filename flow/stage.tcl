# The clock gates, the comparator clock's decode and the gates on DEC are kit cells chosen in the RTL.
set_dont_touch [get_cells {frame_gate decide_gate cmpck_gate sync_gate sync_clear_gate sync_request sync_keep count_clock_gate ready_clock_gate pump_gate pumped_gate ready_gate}]

# conb_1 beside some cells breaks the kit's npc.2 rule, so it keeps a site free on each side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
