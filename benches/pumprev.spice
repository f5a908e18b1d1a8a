* reverse charge through the transfer NMOS, pump block at VBB = -0.70 V, schematic only

* The transfer currents are read from the devices themselves, which an extracted
* netlist renumbers, so this bench runs with --schematic.

.param tclk=50n

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* PUMP CLOCK
vpck pcksrc 0 pulse(0 {vdd} 10n 0.3n 0.3n {tclk/2-0.3n} {tclk})
rpck pcksrc pckin 500
xbuf pckin vss vss vdd vdd pck sky130_fd_sc_hd__clkbuf_2

* WELL
vwell wellsrc 0 -0.7
rwell wellsrc vbb 100
cwell vbb 0 50p

* CORE
xdrv pck ia ib p1 p2 q1 q2 vdd vss vbb_clkdrv
xecg ia ib q1 q2 na nb nc nd vdd vss vbb_ecg
xpump p1 p2 na nb nc nd e f vbb vdd vss vbb_pump
xwells e f nc nd vbb vdd vss vbb_wells
.include circuits/vbb_wells.spice

.ic v(vbb)=-0.7

.control
set num_threads=1
save v(vbb) v(e) v(f)
+ @m.xpump.xmte.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xpump.xmtf.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.1n 420n

* REVERSE CHARGE
* Charge pushed from a pump node back into VBB through either transfer NMOS, per
* period over periods 5 to 8. BSIM4 reports the channel current unsigned, so the
* direction is taken from the terminals: reverse while the pump node is above VBB.
let id_e = @m.xpump.xmte.msky130_fd_pr__nfet_g5v0d10v5[id]
let id_f = @m.xpump.xmtf.msky130_fd_pr__nfet_g5v0d10v5[id]
let irev = abs(id_e)*(v(e) gt v(vbb)) + abs(id_f)*(v(f) gt v(vbb))
meas tran qrev integ irev from=210n to=410n
let reverse_charge_fc = 1e15*qrev/4

print reverse_charge_fc
.endc
.end
