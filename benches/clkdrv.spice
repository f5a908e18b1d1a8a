* clock driver into the ECG and the pump, dead time at each PCK edge

.param tclk=50n

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* PUMP CLOCK
* six periods from 10 ns; a kit clock buffer stands in for the controller's clock gate
vpck pcksrc 0 pulse(0 {vdd} 10n 0.3n 0.3n {tclk/2-0.3n} {tclk} 6)
rpck pcksrc pckin 500
xbuf pckin vss vss vdd vdd pck sky130_fd_sc_hd__clkbuf_2

* WELL
vwell wellsrc 0 -0.7
rwell wellsrc vbb 100
cwell vbb 0 50p

* DRIVER AND ITS LOADS
* The ECG and the pump load IA IB Q1 Q2 and P1 P2 with their own pins, so the
* transfer gates NA and NB can be timed against the flying caps in the same run.
xdrv pck ia ib p1 p2 q1 q2 vdd vss vbb_clkdrv
xecg ia ib q1 q2 na nb nc nd vdd vss vbb_ecg
xpump p1 p2 na nb nc nd e f vbb vdd vss vbb_pump
xwells e f nc nd vbb vdd vss vbb_wells
.include circuits/vbb_wells.spice

.ic v(vbb)=-0.7

.control
set num_threads=1
save v(vdd) v(pck) v(ia) v(ib) v(p1) v(p2) v(na) v(nb) v(nc) v(nd)
tran 0.05n 320n
let half = v(vdd)[0]/2
let lo = 0.1*v(vdd)[0]

* DEAD TIME
* Last period, from an ECG input rising through half VDD to the flying cap that
* must wait for it leaving 10 % of VDD: IA against P2 after PCK rises at 260 ns,
* IB against P1 after it falls at 285 ns
meas tran t_ia_up when v(ia)=$&half rise=1 from=255n
meas tran t_p2_up when v(p2)=$&lo rise=1 from=255n
meas tran t_ib_up when v(ib)=$&half rise=1 from=280n
meas tran t_p1_up when v(p1)=$&lo rise=1 from=280n
let dead_a_ns = 1e9*(t_p2_up - t_ia_up)
let dead_b_ns = 1e9*(t_p1_up - t_ib_up)
let dead_time_ns = min(dead_a_ns, dead_b_ns)

* ECG PULL-DOWN FALL
* from the same input edge to NA or NB within 10 % of VDD of its latch node
let na_off = v(na) - v(nc)
let nb_off = v(nb) - v(nd)
meas tran t_na_off when na_off=$&lo fall=1 from=255n
meas tran t_nb_off when nb_off=$&lo fall=1 from=280n
let na_fall_ns = 1e9*(t_na_off - t_ia_up)
let nb_fall_ns = 1e9*(t_nb_off - t_ib_up)
let dead_margin_ns = min(dead_a_ns - na_fall_ns, dead_b_ns - nb_fall_ns)

print dead_a_ns dead_b_ns dead_time_ns na_fall_ns nb_fall_ns dead_margin_ns
.endc
.end
