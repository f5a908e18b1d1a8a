divider with thin, thick and array devices on known nodes
* Nodes: top 2.0 V, n4 1.6 V, n3 1.2 V, n2 0.8 V, n1 0.4 V, vbb -0.7 V,
* hv 3.0 V, and sw from 0 V to 1.0 V at 1 us, -0.5 V at 2 us, 0 V at 3 us.
* Inside x1: mid 0.8 V, and x2.t 0.6 V.
.include tests/cases/stress_cells.spice

* SOURCES
vtop top 0 2.0
vbb vbb 0 -0.7
vhv hv 0 3.0
vsw sw 0 PWL(0 0 1u 1.0 2u -0.5 3u 0)

* DIVIDER
r4 top n4 100
r3 n4 n3 100
r2 n3 n2 100
r1 n2 n1 100
r0 n1 0 100

* THIN DEVICES
xm2 n1 n2 vbb n4 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15
XM1 N3 VBB n1 n2 sky130_fd_pr__nfet_01v8
* a comment inside a continued card
+ w = {2 * 0.42} l=0.15 $ width of two fingers
xm4 sw n2 gnd 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ; drain on the swing
x1 n3 n1 sw n4 blk ratio=2

* IGNORED DEVICES
xm5 hv vbb hv hv sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xr1 hv vbb 0 sky130_fd_pr__res_xhigh_po_0p35 l=10
xc1 hv vbb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd1 vbb hv sky130_fd_pr__diode_pw2nd_05v5 area=1

* ARRAY
xarr vbb top 0 gaincell_array

.control
set num_threads=1
tran 10n 3u 0 10n
write __RAW__
write __PARTIAL__ v(top) v(n4) v(n3) v(n2) v(n1) v(vbb) v(sw) v(x1.mid)
.endc
.end
