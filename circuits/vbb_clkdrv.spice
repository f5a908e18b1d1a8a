* vbb_clkdrv: non-overlapping phases for the ECG and the flying capacitors

.subckt vbb_clkdrv PCK IA IB P1 P2 Q1 Q2 VDD VSS

* INPUT
xn0 pb pck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, pb carries 11 fF of drawn wiring in shared-diffusion rows
xp0 pb pck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 2.4 x the NMOS for equal edges

* DEAD-TIME REPLICAS
* The flying caps may only move once NA or NB has fallen to its latch node at 0, which
* takes a thick NMOS with only VDD of gate drive. Each replica is that pull-down (same
* device, same drive, more load per um) so the spacing tracks it at every corner.
* ra falls after PCK rises (NA's fall), rb after PCK falls (NB's fall).
xmra ra pck vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; see below
xmrap ra pck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; restores ra within the half period
xmrb rb pb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmrbp rb pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Smallest MIM unit, 9.5 fF at tt. With 5 fF of drawn wiring and the latch gates, ra
* carries about 18 fF at tt. The replica's gate is PCK, whose 12 fF of drawn wiring
* slows its edge, and the thick gate turns on late on a slow edge. At the ECG's 0.42 um
* the dead time at ss_cold was 8.8 ns and the pump current 23 uA, so the replica is
* 1.5 um wide. The dead-margin row holds it against the ECG's own fall at every corner.
xcra ra vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcrb rb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* DEAD-TIME LATCH
* NAND set-reset: pd is set once ra has fallen, cleared once rb has fallen
xnl1a pd ra nl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; latch drives only two gates each side, pd and pdb carry 9 to 12 fF
xnl1b nl1 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl1a pd ra vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2 x the NMOS for the series pair
xpl1b pd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnl2a pdb rb nl2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnl2b nl2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl2a pdb rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpl2b pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* FLYING-CAP DRIVER P1 = not pd
* The last stage sets the flying-cap edge. Faster edges outrun the discharge PMOS and
* lift the pump node toward +0.8 V under a gate at -VDD at ff_hot, so it is kept small.
xna1 a1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; taper of about 3 to 4 a stage
xpa1 a1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xna2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpa2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna3 p1 a2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; falls 2.5 pF in about 2 ns at ss_cold
xpa3 p1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 ; rise the discharge PMOS can follow at ff_hot

* FLYING-CAP DRIVER P2 = pd
xnb1 b1 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb1 b1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xnb2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpb2 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb3 p2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb3 p2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* AUX-CAP DRIVER Q1 = nand(PCK, pd)
* Q1 and Q2 only recharge the latch nodes' loads through 0.5 pF, so small drivers serve
xnq1a q1n pck nq1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series pair at 2 x minimum
xnq1b nq1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpq1a q1n pck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpq1b q1n pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnq1c q1m q1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpq1c q1m q1n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnq1d q1 q1m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; moves NC's 35 fF load through the aux cap in about 1 ns
xpq1d q1 q1m vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 3 x the NMOS, the PMOS is weak at ss_cold

* AUX-CAP DRIVER Q2 = nand(not PCK, not pd)
xnq2a q2n pb nq2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnq2b nq2 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpq2a q2n pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpq2b q2n pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnq2c q2m q2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpq2c q2m q2n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnq2d q2 q2m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpq2d q2 q2m vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* FLYING-CAP LOW SENSE
* pull-down about 5 times the pull-up: the output rises once P1 or P2 is within about
* 0.3 V of VSS, so each transfer window opens after its flying cap has nearly fallen
xns1 p1lo p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps1 p1lo p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns2 p2lo p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps2 p2lo p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ECG INPUTS
* IA = nand(not PCK, P2 low): low through F's window
xnia1 ia pb nia vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; IA loads two small ECG gates only
xnia2 nia p2lo vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpia1 ia pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; IA must rise within 1 ns of PCK at ss_cold
xpia2 ia p2lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IB = nand(PCK, P1 low): low through E's window
xnib1 ib pck nib vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnib2 nib p1lo vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpib1 ib pck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpib2 ib p1lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vbb_clkdrv
