* vbbgen regulation in retention mode at 5 nA (140 MOhm)

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vddio vddio 0 {vdd}
vmode mode 0 0
vrstn rstnsrc 0 pwl(0 0 50n 0 51n {vdd})
rrstn rstnsrc rstn 1k
vref vrefsrc 0 {vref}
rref vrefsrc vref 1k

.include benches/dut.spice

* LOAD
rload vbb 0 140meg

* Start 100 mV short of the level and settle 6 us, so the window only passes if the
* pump runs in retention and the comparator trips at the right level.
.ic v(vbb)=-0.6

.control
set num_threads=1
save v(vdd) v(vbb) v(ready) v(xdut.pck) i(vdd) i(vref)
tran 0.5n 22u
write retention.raw

* LEVEL, 16 us window after 6 us of settling
meas tran vbb_mean_v avg v(vbb) from=6u to=22u

* SUPPLY CURRENT
meas tran idd avg i(vdd) from=6u to=22u
meas tran iref avg i(vref) from=6u to=22u
let idd_avg_ua = -1e6*idd
let iref_avg_ua = -1e6*iref

* PUMP PERIODS IN THE WINDOW
meas tran pck_area integ v(xdut.pck) from=6u to=22u
let pump_periods = floor(pck_area/(v(vdd)[0]*25n) + 0.5)
meas tran ready_min min v(ready) from=6u to=22u

print vbb_mean_v idd_avg_ua iref_avg_ua pump_periods ready_min
.endc
.end
