source [file join [file dirname [info script]] stage.tcl]

# The tree builder moves CLK on cmpck_gate to its own buffer, which a dont_touch forbids.
unset_dont_touch [get_cells {cmpck_gate cmpck_driver}]
