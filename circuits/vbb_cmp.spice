.subckt vbb_cmp CMPCK VMID DEC VDD VSS

* CLOCK INVERTER
XMCKP ckb CMPCK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the two output reset gates only
XMCKN ckb CMPCK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TAIL GATE
* The tail is switched off as soon as SETB or RSTB falls, before T, P1 and P2 climb to VDD.
XMG1 tailg CMPCK VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; NAND3 pull-ups, tail off 0.2 ns after SETB at ff_hot
XMG2 tailg setb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMG3 tailg rstb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMG4 tailg CMPCK ng1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; three in series, tail on 0.5 ns after CMPCK at ss_cold
XMG5 ng1   setb  ng2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG6 ng2   rstb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* TAIL
* At ss_cold the input pair runs in weak inversion at a few uA, and every 50 mV lost on the
* tail halves its current. At ff_hot the pair would draw hundreds of uA, so the series resistor
* holds T down while the outputs regenerate, which saves most of the channel charge that the
* pair otherwise takes from T rising to VDD.
XMT  tailr tailg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; near threshold at ss_cold, so wide
XRT  tailr tail  VSS sky130_fd_pr__res_high_po w=0.35 l=3 ; 3.9 kOhm, 3.6 kOhm at ff_hot

* STRONGARM
* Input pair W*L = 8.0 um^2, 2.07 mV sigma a device. For its area L=0.5 keeps the width, and
* with it the drain and overlap capacitance, small. Narrow fingers conduct more in weak inversion.
XMI1 p1   VMID  tail VDD sky130_fd_pr__pfet_01v8 w=16.02 l=0.5 nf=12 ad=4.65 as=4.65 pd=23.0 ps=39.0 ; 8.0 um^2, 1.335 um fingers, drains shared by two
XMI2 p2   vrn   tail VDD sky130_fd_pr__pfet_01v8 w=16.02 l=0.5 nf=12 ad=4.65 as=4.65 pd=23.0 ps=39.0
XMP1 out1 out2  p1   VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; mismatch stored on P1 and P2, so small
XMP2 out2 out1  p2   VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN1 out1 out2  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, least load on the outputs
XMN2 out2 out1  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* RESET
* P1 and P2 have no reset switch. They settle through the diode-connected cross pair, which
* stores its own threshold mismatch and removes most of it from the decision.
XMR1 out1 ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; outputs only, minimum size
XMR2 out2 ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT INVERTERS
* Strong pull-downs put the threshold low, so a rising output is seen early.
XMS1P setb out2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; skewed low threshold
XMS1N setb out2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMS2P rstb out1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS2N rstb out1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* NAND SET-RESET LATCH
* Kept near minimum. SETB and RSTB are recharged in every reset, and the latch is their largest load.
XMLA1 DEC  setb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLA2 DEC  decb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLA3 DEC  setb na  VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; two in series
XMLA4 na   decb VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMLB1 decb rstb VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; first stage of the DEC-falling path
XMLB2 decb DEC  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLB3 decb rstb nb  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLB4 nb   DEC  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VRN REPLICA
* Seven units parallel to eight, the same units as the divider, so VRN sees the divider's
* Thevenin resistance at every corner and a kick lands on both inputs alike.
XRA1 vrn  ra1  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRA2 ra1  ra2  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRA3 ra2  ra3  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRA4 ra3  ra4  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRA5 ra4  ra5  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRA6 ra5  ra6  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRA7 ra6  VSS  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRB1 vrn  rb1  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRB2 rb1  rb2  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRB3 rb2  rb3  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRB4 rb3  rb4  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRB5 rb4  rb5  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRB6 rb5  rb6  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRB7 rb6  rb7  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XRB8 rb7  VSS  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=158.5

* The divider's two MIMs, top plates on VRN. The kit draws at most 30 um a side,
* so each is two units of the same area.
XCRU1 vrn VSS sky130_fd_pr__cap_mim_m3_1 w=16.54 l=30 ; the divider's XCU, 4 x 16 x 15.32
XCRU2 vrn VSS sky130_fd_pr__cap_mim_m3_1 w=16.54 l=30
XCRL1 vrn VSS sky130_fd_pr__cap_mim_m3_1 w=15.06 l=30 ; the divider's XCL, 4 x 16 x 13.95
XCRL2 vrn VSS sky130_fd_pr__cap_mim_m3_1 w=15.06 l=30

.ends vbb_cmp
