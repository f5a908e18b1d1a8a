* vbb_pump: cross-coupled negative pump, branches E and F

.subckt vbb_pump P1 P2 NA NB NC ND VBB VDD VSS

* BRANCH E
* 2.5 pF: 2 f C_P dV gives 28 uA at ss_cold with the residual under 20 mV
xce e p1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
* transfer: thick because gate to channel reaches 2VDD; 2/0.5 gives R_on C_P near 5 ns
xmte e nb vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.9 as=0.9 pd=4.9 ps=4.9
* discharge: thin lvt with its n-well on VSS, 5/0.35 clears 2.5 pF in about 5 ns at ss_cold
xmde e nd vss vss sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* BRANCH F
xcf f p2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xmtf f na vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.9 as=0.9 pd=4.9 ps=4.9
xmdf f nc vss vss sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* RESERVOIR
* 20 pF on VBB holds the step of one pump period to tens of mV with the 50 pF well
xcres vbb vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85

* VERTICAL NPN
* The transfer source (n+) over its p-well over the deep n-well is an npn to VDD
* that neither BSIM nor extraction holds; it conducts while VBB is near 0 and the
* pump node drops below it. The kit's 1 um^2 emitter is scaled to the 0.9 um^2 source.
xqe vdd vbb e vss sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.9
xqf vdd vbb f vss sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.9

* ISOLATED P-WELL AND DEEP N-WELL
* Junction capacitances as linear loads: the kit's parasitic well diodes return
* currents of tens of uA in reverse bias in ngspice. Values at about 1.9 V reverse.
* transfer p-well on VBB in the deep n-well on VDD, 6 x 8 um at 0.23 fF/um^2
cpw vbb vdd 11f
* deep n-well to substrate, 400 um^2 at 0.06 fF/um^2
cdnw vdd vss 24f

* WIRE LOADS
* MIM bottom plates: the kit's MIM model has none, about 17 fF for 1250 um^2
cbpe p1 vss 17f
cbpf p2 vss 17f
cwe e vss 6f
cwf f vss 6f
cwvbb vbb vss 20f
cwna na vss 4f
cwnb nb vss 4f
cwnc nc vss 3f
cwnd nd vss 3f

.ends vbb_pump
