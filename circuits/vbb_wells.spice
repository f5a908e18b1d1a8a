* vbb_wells: well junctions and parasitic npn of the drawn pump and ECG

* Neither the MOS models nor the extraction of the drawn cells carry these, so the
* top level places them beside vbb_pump and vbb_ecg on their port nets.

.subckt vbb_wells E F NC ND VBB VDD VSS

* VERTICAL NPN
* The transfer source (n+) over its p-well over the deep n-well is an npn to VDD;
* it conducts while VBB is near 0 and the pump node drops below it. The kit's
* 1 um^2 emitter is scaled to the 1 um^2 source of the 2.2 um device.
xqe vdd vbb e vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqf vdd vbb f vss sky130_fd_pr__npn_05v5_W1p00L1p00

* ISOLATED P-WELLS AND DEEP N-WELLS
* Junction capacitances as linear loads: the kit's parasitic well diodes return
* currents of tens of uA in reverse bias in ngspice. Values at about 1.9 V reverse.
* drawn areas of layout/vbb_pump.tcl and layout/vbb_ecg.tcl
* transfer p-well on VBB in the pump's deep n-well on VDD, 6.75 x 6.22 um at 0.23 fF/um^2
cpw vbb vdd 9.7f
* ECG pull-down p-wells on NC and ND, 4.22 x 5.52 um each
cpwc nc vdd 5.4f
cpwd nd vdd 5.4f
* both deep n-wells to substrate, 75 + 148 um^2 at 0.06 fF/um^2
cdnw vdd vss 13f

.ends vbb_wells
