source [file join [file dirname [info script]] stage.tcl]

set ::clock_tree_built 1
source $::env(VBB_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
