.subckt vbb_div VREF VMID VBB VSS

* UPPER STRING, VREF TO VMID
* Units are w=0.69 l=158.5, 0.50 MOhm at 2 kOhm/sq. Narrower poly adds current crowding and 0.95 % mismatch.
* 7 units here and 8 below: VMID crosses 0 V at VBB = -8/7 VREF = -0.686 V, 14 mV above the target,
* because a pump-down ends 0.5 to 1.5 pump steps past the switching point and the loop's mean
* then centres on -0.70 V over the corners (doc/notes/ff-hot-overshoot.md). 15 units, 7.5 MOhm,
* draw 0.17 uA from VREF.
XRU1 VREF  nu1   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRU2 nu1   nu2   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRU3 nu2   nu3   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRU4 nu3   nu4   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRU5 nu4   nu5   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRU6 nu5   nu6   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRU7 nu6   VMID  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5

* LOWER STRING, VMID TO VBB
XRL1 VMID  nl1   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRL2 nl1   nl2   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRL3 nl2   nl3   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRL4 nl3   nl4   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRL5 nl4   nl5   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRL6 nl5   nl6   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRL7 nl6   nl7   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRL8 nl7   VBB   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5

* COMPENSATION
* Top plates sit on VMID, so the bottom-plate load lands on the driven nodes.
* The lower MIM is 7/8 of the upper one plus about 95 fF on VMID, trimmed on a VBB step with the
* comparator idle. Besides the comparator gate and wiring, the 95 fF holds a share of the resistor
* bodies' capacitance to the substrate, which grows with every unit in the strings. The kit's MIM
* generator stops at 30 um a side, so each capacitor is drawn as units 16 um wide with the same total.
XCU1 VMID VREF sky130_fd_pr__cap_mim_m3_1 w=16 l=15.32  ; 4 x 0.502 pF, keeps the kick at VMID near 5 mV
XCU2 VMID VREF sky130_fd_pr__cap_mim_m3_1 w=16 l=15.32
XCU3 VMID VREF sky130_fd_pr__cap_mim_m3_1 w=16 l=15.32
XCU4 VMID VREF sky130_fd_pr__cap_mim_m3_1 w=16 l=15.32
XCL1 VMID VBB  sky130_fd_pr__cap_mim_m3_1 w=16 l=14.02  ; 4 x 0.460 pF, see above
XCL2 VMID VBB  sky130_fd_pr__cap_mim_m3_1 w=16 l=14.02
XCL3 VMID VBB  sky130_fd_pr__cap_mim_m3_1 w=16 l=14.02
XCL4 VMID VBB  sky130_fd_pr__cap_mim_m3_1 w=16 l=14.02

* VREF DECOUPLING
* Holds VREF during a comparator kick. Without it the kick through the upper MIM sees the
* reference's own impedance, which VRN does not, and a 1 kOhm source moves the switching point by 4 mV.
XCD1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=23  ; 8 x 0.75 pF, 6.0 pF
XCD2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=23
XCD3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=23
XCD4 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=23
XCD5 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=23
XCD6 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=23
XCD7 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=23
XCD8 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=23

.ends vbb_div
