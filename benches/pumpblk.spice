* pump, ECG and clock driver over steady periods, VBB held at -0.70 V, then idle

.param tclk=50n

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* PUMP CLOCK
* eight periods from 10 ns, then held low as in a skipped period; a kit clock
* buffer stands in for the controller's clock gate
vpck pcksrc 0 pulse(0 {vdd} 10n 0.3n 0.3n {tclk/2-0.3n} {tclk} 8)
rpck pcksrc pckin 500
xbuf pckin vss vss vdd vdd pck sky130_fd_sc_hd__clkbuf_2

* WELL
* held at -0.70 V through 100 Ohm, so the source current is the pump current
vwell wellsrc 0 -0.7
rwell wellsrc vbb 100
cwell vbb 0 50p

* CORE
xdrv pck ia ib p1 p2 q1 q2 vdd vss vbb_clkdrv
xecg ia ib q1 q2 na nb nc nd vdd vss vbb_ecg
xpump p1 p2 na nb nc nd e f vbb vdd vss vbb_pump
xwells e f nc nd vbb vdd vss vbb_wells
.include circuits/vbb_wells.spice
* A configuration that lists the driver as a cell supplies it and drops this copy
.include circuits/vbb_clkdrv.spice

.ic v(vbb)=-0.7

.control
set num_threads=1
save v(vdd) v(pck) v(p1) v(p2) v(na) v(nb) v(nc) v(nd) v(vbb) v(e) v(f) i(vwell) i(vdd)
tran 0.1n 1u
let half = v(vdd)[0]/2
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]

* PUMP CURRENT AND SUPPLY CHARGE
* periods 5 to 8, 210 to 410 ns; vwell's current is negative while the pump draws from VBB
meas tran ipump avg i(vwell) from=210n to=410n
meas tran idd avg i(vdd) from=210n to=410n
let ipump_ua = -ipump*1e6
let idd_ua = -idd*1e6
let supply_ratio = idd/ipump


* RESIDUAL AND LATCH LEVELS, LAST PERIOD
* PCK rises at 360 ns; each pump node as its discharge turns off
meas tran e_resid find v(e) at=360n
meas tran f_resid find v(f) at=385n
let e_resid_mv = 1e3*e_resid
let f_resid_mv = 1e3*f_resid
meas tran nc_min min v(nc) from=310n to=410n
meas tran nd_min min v(nd) from=310n to=410n

* NA AND NB RISE, 10 TO 90 % OF VDD
meas tran t_na_rise trig v(na) val=$&lo rise=1 td=385n targ v(na) val=$&hi rise=1 td=385n
meas tran t_nb_rise trig v(nb) val=$&lo rise=1 td=360n targ v(nb) val=$&hi rise=1 td=360n
let na_rise_ns = 1e9*t_na_rise
let nb_rise_ns = 1e9*t_nb_rise

* DEAD TIME
* last period, from a transfer gate reaching its latch node to the other branch's flying cap
* leaving 10 % of VDD: E's gate NB against P1's rise, F's gate NA against P2's rise
let nb_off = v(nb) - v(nd)
let na_off = v(na) - v(nc)
meas tran t_nb_off when nb_off=$&lo fall=1 from=385n
meas tran t_p1_up when v(p1)=$&lo rise=1 from=385n
meas tran t_na_off when na_off=$&lo fall=1 from=360n
meas tran t_p2_up when v(p2)=$&lo rise=1 from=360n
let dead_e_ns = 1e9*(t_p1_up - t_nb_off)
let dead_f_ns = 1e9*(t_p2_up - t_na_off)
let dead_time_ns = min(dead_e_ns, dead_f_ns)

* IDLE CURRENT INTO VBB
* PCK low from 410 ns on: F rests on VBB through its transfer NMOS
meas tran iidle avg i(vwell) from=700n to=1000n
let idle_na = 1e9*iidle

print ipump_ua idd_ua supply_ratio e_resid_mv f_resid_mv nc_min nd_min
print na_rise_ns nb_rise_ns dead_e_ns dead_f_ns dead_time_ns idle_na
.endc
.end
