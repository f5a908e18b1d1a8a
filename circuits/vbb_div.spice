.subckt vbb_div VREF VMID VBB VSS

* UPPER STRING, VREF TO VMID
* Units are w=0.69 l=158.5, 0.50 MOhm at 2 kOhm/sq. Narrower poly adds current crowding and 0.95 % mismatch.
XRU1 VREF  nu1   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRU2 nu1   nu2   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRU3 nu2   nu3   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRU4 nu3   nu4   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRU5 nu4   nu5   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRU6 nu5   VMID  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5

* LOWER STRING, VMID TO VBB
XRL1 VMID  nl1   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRL2 nl1   nl2   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRL3 nl2   nl3   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRL4 nl3   nl4   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRL5 nl4   nl5   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRL6 nl5   nl6   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRL7 nl6   VBB   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5

* COMPENSATION
* Top plates sit on VMID, so the bottom-plate load lands on the driven nodes.
* The lower MIM is 6/7 of the upper one plus 83 fF on VMID (comparator gate and wiring), trimmed
* on a VBB step with the comparator idle.
XCU VMID VREF sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  ; 2.00 pF, keeps the kick at VMID near 5 mV
XCL VMID VBB  sky130_fd_pr__cap_mim_m3_1 w=28.1 l=31.5  ; 1.79 pF, see above

* VREF DECOUPLING
* Holds VREF during a comparator kick. Without it the kick through the upper MIM sees the
* reference's own impedance, which VRN does not, and a 1 kOhm source moves the switching point by 4 mV.
XCD VREF VSS sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6  ; 6.0 pF

* BOTTOM PLATES AND WIRING
CBU VREF VSS 14f   ; 0.7 % of upper MIM
CBL VBB  VSS 12.5f ; 0.7 % of lower MIM
CWM VMID VSS 5f
CWR VREF VSS 5f
CWB VBB  VSS 5f

.ends vbb_div
