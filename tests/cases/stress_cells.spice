* Subcircuits of the divider deck
.include stress_kit.spice

.subckt blk hi lo out nw params: ratio=1
r1 hi mid 1meg
r2 mid lo {1meg * ratio / 2}
x2 mid lo inner
x3 mid lo lo nw hi out sky130_fd_sc_hd__inv_1
.ends blk

.subckt inner p q
r1 p t 1g
r2 t q 1g
xmn t p q q sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt gaincell_array well bl1 bl0
xleak1 bl1 0 bl1 well sky130_fd_pr__nfet_01v8 w={128 * 0.42} l=0.15
xleak0 bl0 0 bl0 well sky130_fd_pr__nfet_01v8 w={128 * 0.42} l=0.15
xwell well 0 sky130_fd_pr__diode_pw2nd_05v5 area=1
.ends
