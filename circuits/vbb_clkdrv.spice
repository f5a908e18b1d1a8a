* vbb_clkdrv: non-overlapping phases for the ECG and the flying capacitors

.subckt vbb_clkdrv PCK IA IB P1 P2 Q1 Q2 VDD VSS

* INPUT
xn0 pb pck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, one gate load on PCK
xp0 pb pck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 2.4 x the NMOS for equal edges

* DEAD-TIME REPLICAS
* The flying caps may only move once NA or NB has fallen to its latch node at 0, which
* takes a thick NMOS with only VDD of gate drive. Each replica is that pull-down (same
* device, same drive, twice the load per um) so the spacing tracks it at every corner.
* ra falls after PCK rises (NA's fall), rb after PCK falls (NB's fall).
xmra ra pck vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.19 as=0.19 pd=1.74 ps=1.74 ; the ECG pull-down at its least width
xmrap ra pck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; restores ra within the half period
xmrb rb pb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.19 as=0.19 pd=1.74 ps=1.74
xmrbp rb pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 7 fF: about twice NA's 12 fF per 1.5 um, so the half-VDD trip lands near 0 on NA
cra ra vss 7f
crb rb vss 7f

* DEAD-TIME LATCH
* NAND set-reset: pd is set once ra has fallen, cleared once rb has fallen
xnl1a pd ra nl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; latch drives only two gates each side
xnl1b nl1 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpl1a pd ra vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42 ; 2 x for the series NMOS pair
xpl1b pd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xnl2a pdb rb nl2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnl2b nl2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpl2a pdb rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xpl2b pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42

* FLYING-CAP DRIVER P1 = not pd
* The last stage sets the flying-cap edge. Faster edges outrun the discharge PMOS and
* lift the pump node toward +0.8 V under a gate at -VDD at ff_hot, so it is kept small.
xna1 a1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; taper of about 4 a stage, fewer gates on the latch
xpa1 a1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xna2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpa2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna3 p1 a2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.58 ps=9.58 ; falls 2.5 pF in about 2 ns at ss_cold
xpa3 p1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.58 ps=13.58 ; rise the discharge PMOS can follow at ff_hot

* FLYING-CAP DRIVER P2 = pd
xnb1 b1 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb1 b1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xnb2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpb2 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb3 p2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.58 ps=9.58
xpb3 p2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.58 ps=13.58

* AUX-CAP DRIVER Q1 = nand(PCK, pd)
* Q1 and Q2 only recharge the latch nodes' loads through 0.5 pF, so small drivers serve
xnq1a q1n pck nq1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42 ; series pair at 2 x minimum
xnq1b nq1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xpq1a q1n pck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpq1b q1n pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnq1c q1m q1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpq1c q1m q1n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnq1d q1 q1m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42 ; moves NC's 35 fF load through the aux cap in about 1 ns
xpq1d q1 q1m vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 ; 3 x the NMOS, the PMOS is weak at ss_cold

* AUX-CAP DRIVER Q2 = nand(not PCK, not pd)
xnq2a q2n pb nq2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xnq2b nq2 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xpq2a q2n pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpq2b q2n pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnq2c q2m q2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpq2c q2m q2n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnq2d q2 q2m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xpq2d q2 q2m vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58

* FLYING-CAP LOW SENSE
* pull-down about 5 times the pull-up: the output rises once P1 or P2 is within about
* 0.3 V of VSS, so each transfer window opens after its flying cap has nearly fallen
xns1 p1lo p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps1 p1lo p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns2 p2lo p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps2 p2lo p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ECG INPUTS
* IA = nand(not PCK, P2 low): low through F's window
xnia1 ia pb nia vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42 ; IA loads two small ECG gates only
xnia2 nia p2lo vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xpia1 ia pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; IA must rise within 1 ns of PCK at ss_cold
xpia2 ia p2lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IB = nand(PCK, P1 low): low through E's window
xnib1 ib pck nib vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xnib2 nib p1lo vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xpib1 ib pck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpib2 ib p1lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
cwpb pb vss 1f
cwra ra vss 1f
cwrb rb vss 1f
cwpd pd vss 2f
cwpdb pdb vss 2f
cwa1 a1 vss 1f
cwa2 a2 vss 2f
cwb1 b1 vss 1f
cwb2 b2 vss 2f
cwp1 p1 vss 8f
cwp2 p2 vss 8f
cwq1n q1n vss 1f
cwq2n q2n vss 1f
cwq1m q1m vss 1f
cwq2m q2m vss 1f
cwq1 q1 vss 5f
cwq2 q2 vss 5f
cwp1lo p1lo vss 1f
cwp2lo p2lo vss 1f
cwia ia vss 3f
cwib ib vss 3f

.ends vbb_clkdrv
