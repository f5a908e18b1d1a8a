* Stand-ins for kit devices and one kit cell, so that the divider deck
* simulates without the kit's models. Each is 1 TOhm between its terminals.

.subckt sky130_fd_pr__nfet_01v8 d g s b params: w=1 l=1 area=1
r1 d s 1t
r2 g b 1t
.ends

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b params: w=1 l=1 area=1
r1 d s 1t
r2 g b 1t
.ends

.subckt sky130_fd_pr__pfet_01v8_hvt d g s b params: w=1 l=1 area=1
r1 d s 1t
r2 g b 1t
.ends

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b params: w=1 l=1 area=1
r1 d s 1t
r2 g b 1t
.ends

.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 b params: w=1 l=1 area=1
r1 r0 r1 1t
r2 r1 b 1t
.ends

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 params: w=1 l=1 area=1
r1 c0 c1 1t
.ends

.subckt sky130_fd_pr__diode_pw2nd_05v5 d0 d1 params: w=1 l=1 area=1
r1 d0 d1 1t
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
x0 VGND A Y VNB sky130_fd_pr__nfet_01v8
x1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt
.ends
