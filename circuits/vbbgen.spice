* vbbgen: negative well-bias generator, top level

.subckt vbbgen VDD VSS VBB VREF CLK MODE RSTN READY

* CONTROL
xctrl clk mode rstn dec pck cmpck ready vdd vss vbb_ctrl

* PUMP PATH
xdrv pck ia ib p1 p2 q1 q2 vdd vss vbb_clkdrv
xecg ia ib q1 q2 na nb nc nd vdd vss vbb_ecg
xpump p1 p2 na nb nc nd e f vbb vdd vss vbb_pump
xwells e f nc nd vbb vdd vss vbb_wells

* SENSE PATH
xdiv vref vmid vbb vss vbb_div
xcmp cmpck vmid dec vdd vss vbb_cmp

* WIRE LOADS
* block-to-block routes of about 50 um on metal 2
cwpck pck vss 5f
cwcmpck cmpck vss 5f
cwdec dec vss 5f
cwia ia vss 5f
cwib ib vss 5f
cwq1 q1 vss 5f
cwq2 q2 vss 5f
cwp1 p1 vss 8f
cwp2 p2 vss 8f
cwna na vss 5f
cwnb nb vss 5f
cwnc nc vss 5f
cwnd nd vss 5f

.ends vbbgen
