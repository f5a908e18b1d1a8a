* pump, ECG and clock driver over steady periods, VBB held at -0.70 V

.param tclk=50n

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* PUMP CLOCK
* a kit clock buffer stands in for the controller's clock gate
vpck pcksrc 0 pulse(0 {vdd} 10n 0.3n 0.3n {tclk/2-0.3n} {tclk})
rpck pcksrc pckin 500
xbuf pckin vss vss vdd vdd pck sky130_fd_sc_hd__clkbuf_2

* WELL
* the well held at -0.70 V through 100 Ohm, so the source current is the pump current
vwell wellsrc 0 -0.7
rwell wellsrc vbb 100
cwell vbb 0 50p

* CORE
xdrv pck ia ib p1 p2 q1 q2 vdd vss vbb_clkdrv
xecg ia ib q1 q2 na nb nc nd vdd vss vbb_ecg
xpump p1 p2 na nb nc nd vbb vdd vss vbb_pump

.ic v(vbb)=-0.7

.control
set num_threads=1
save v(vdd) v(pck) v(ia) v(ib) v(p1) v(p2) v(q1) v(q2) v(na) v(nb) v(nc) v(nd) v(vbb) v(xpump.e) v(xpump.f) i(vwell) i(vdd)
tran 0.2n 420n
* last full period: PCK rises at 10n + 7 tclk = 360 ns
* residual: the pump node as its discharge turns off
meas tran e_resid find v(xpump.e) at=360n
meas tran f_resid find v(xpump.f) at=385n
meas tran na_lo find v(na) at=380n
meas tran nb_lo find v(nb) at=400n
meas tran na_hi find v(na) at=400n
meas tran nb_hi find v(nb) at=380n
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
* NA and NB from 10 % to 90 % of VDD as their pull-ups switch on
meas tran t_na_rise trig v(na) val=$&lo rise=last targ v(na) val=$&hi rise=last
meas tran t_nb_rise trig v(nb) val=$&lo rise=last targ v(nb) val=$&hi rise=last
meas tran nc_min min v(nc) from=310n to=410n
meas tran nd_min min v(nd) from=310n to=410n
meas tran ipump avg i(vwell) from=210n to=410n
meas tran idd avg i(vdd) from=210n to=410n
let ipump_ua = -ipump*1e6
let idd_ua = -idd*1e6
let e_resid_mv = 1e3*e_resid
let f_resid_mv = 1e3*f_resid
let na_rise_ns = 1e9*t_na_rise
let nb_rise_ns = 1e9*t_nb_rise
print e_resid_mv f_resid_mv na_rise_ns nb_rise_ns na_lo na_hi nb_lo nb_hi nc_min nd_min ipump_ua idd_ua
write pumpblk.raw
.endc
.end
