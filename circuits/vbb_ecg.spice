* vbb_ecg: enhanced pumping clock generator

.subckt vbb_ecg IA IB Q1 Q2 NA NB NC ND VDD VSS

* AUXILIARY CAPACITORS
* 0.5 pF against about 35 fF on each latch node keeps the low level within 0.1 V of -VDD;
* the cap holds VDD across it, so only the node's own load is recharged each period
xcac nc q1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcad nd q2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* PMOS LATCH
* thin, n-wells on VSS: no terminal pair exceeds VDD; 2 um restores a node in the dead time.
* High Vt: the off device holds the other node at -VDD through a retention idle, and a
* standard-Vt one leaks 10 nA at ff_hot, which lifts the node by 25 mV/us.
xmlc nc nd vss vss sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmld nd nc vss vss sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INVERTER A, DRIVES NA (F TRANSFER GATE)
* thin switch sees VDD at most because the cascode holds its drain near |Vtp|.
* Standard Vt, not lvt: an lvt switch leaks 0.2 uA at ff_hot through the cascode into
* the latch node, which then drifts from -VDD to -0.6 V within 4 us of retention idle.
xmsa mida ia vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* thick cascode, gate on ND at -VDD while NA rises, so 2VDD of drive
xmca na nd mida vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.45 as=0.45 pd=2.9 ps=2.9
* thick pull-down in an isolated p-well tied to NC; 1.5 um for about 2 ns to 0 at ss_cold
xmna na ia nc nc sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.68 as=0.68 pd=3.9 ps=3.9

* INVERTER B, DRIVES NB (E TRANSFER GATE)
xmsb midb ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcb nb nc midb vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.45 as=0.45 pd=2.9 ps=2.9
xmnb nb ib nd nd sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.68 as=0.68 pd=3.9 ps=3.9

.ends vbb_ecg
