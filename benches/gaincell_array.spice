* gaincell_array: well load of a 16 x 16 gain-cell array

.subckt gaincell_array VBB VDD VSS

* WRITE-TRANSISTOR LEAKAGE
* 128 cells at each bit-line level, lumped as one device of 128 x 0.42 um; gates at 0,
* storage nodes at 0, bodies on the well
xmhigh vdd vss vss vbb sky130_fd_pr__nfet_01v8 w=53.76 l=0.15 ad=15.6 as=15.6 pd=112.1 ps=112.1
xmlow vss vss vss vbb sky130_fd_pr__nfet_01v8 w=53.76 l=0.15 ad=15.6 as=15.6 pd=112.1 ps=112.1

* WELL
* 50 pF well capacitance, and the p-well to deep n-well junction of about 40 x 40 um
* at 0.25 fF/um^2 (the kit's parasitic well diode returns tens of uA in reverse bias)
cwell vbb vss 50p
cdnw vbb vdd 0.4p

.ends gaincell_array
