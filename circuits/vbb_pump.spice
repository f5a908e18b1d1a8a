* vbb_pump: cross-coupled negative pump, branches E and F

.subckt vbb_pump P1 P2 NA NB NC ND E F VBB VDD VSS

* BRANCH E
* 2 x 1.5 pF units: 3 pF carries about 60 uA at ff_hot in every period, and the
* per-period overhead of the drivers and ECG is spread over more charge than with 2.5 pF
xce1 e p1 sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xce2 e p1 sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
* transfer: thick because gate to channel reaches 2VDD; 2.2/0.5 keeps R_on C_P near 5 ns
xmte e nb vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=2.2 l=0.5 ad=0.99 as=0.99 pd=5.3 ps=5.3
* discharge: thin standard Vt with its n-well on VSS; 4.2/0.15 has a quarter of the gate
* charge of the 5/0.35 lvt device it replaced, for the same pump current at ss_cold
xmde e nd vss vss sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98

* BRANCH F
xcf1 f p2 sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcf2 f p2 sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xmtf f na vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=2.2 l=0.5 ad=0.99 as=0.99 pd=5.3 ps=5.3
xmdf f nc vss vss sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98

* RESERVOIR
* 12 x 1.68 pF units of each MIM, stacked: 40 pF on VBB in the area of 20 pF. With the 50 pF
* well it holds the fast-mode ripple near 60 mV at ff_hot, where one pump period moves 3.2 pC.
* lower MIM, top plate on VBB over a metal 3 sheet on VSS
xcr1 vbb vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcr2 vbb vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcr3 vbb vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcr4 vbb vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcr5 vbb vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcr6 vbb vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcr7 vbb vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcr8 vbb vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcr9 vbb vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcr10 vbb vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcr11 vbb vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcr12 vbb vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
* upper MIM, its metal 4 bottom plate shared with the lower one's top, top plate on VSS
xcs1 vss vbb sky130_fd_pr__cap_mim_m3_2 w=28.8 l=28.8
xcs2 vss vbb sky130_fd_pr__cap_mim_m3_2 w=28.8 l=28.8
xcs3 vss vbb sky130_fd_pr__cap_mim_m3_2 w=28.8 l=28.8
xcs4 vss vbb sky130_fd_pr__cap_mim_m3_2 w=28.8 l=28.8
xcs5 vss vbb sky130_fd_pr__cap_mim_m3_2 w=28.8 l=28.8
xcs6 vss vbb sky130_fd_pr__cap_mim_m3_2 w=28.8 l=28.8
xcs7 vss vbb sky130_fd_pr__cap_mim_m3_2 w=28.8 l=28.8
xcs8 vss vbb sky130_fd_pr__cap_mim_m3_2 w=28.8 l=28.8
xcs9 vss vbb sky130_fd_pr__cap_mim_m3_2 w=28.8 l=28.8
xcs10 vss vbb sky130_fd_pr__cap_mim_m3_2 w=28.8 l=28.8
xcs11 vss vbb sky130_fd_pr__cap_mim_m3_2 w=28.8 l=28.8
xcs12 vss vbb sky130_fd_pr__cap_mim_m3_2 w=28.8 l=28.8

.ends vbb_pump
