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
* 5 nA at -0.70 V (140 MOhm); a rating run sets iload
.param iload=5n
rload vbb 0 {0.7/iload}

* The well starts 31 mV above the switching point (-0.686 V). Wake-up pumps it about 19 mV
* below the switching point at tt, so the first retention pump falls near the middle of the
* window (9.0 us at tt, 5.0 us at ss_cold, 10.6 us at ff_hot): a pump at the window's edge is
* in or out on a fraction of a millivolt, and the current moves by a fifth. The window counts
* its pump periods, so a pump that never runs in retention shows.
.ic v(vbb)=-0.655

* SOLVER
* At reltol=3e-4 the comparator clock's rising edge at ss_cold came up to 1.3 ns late in some
* frames and the supply current read 1 % high against a 0.1 ns reference run; at 2e-4 the edge
* still came 0.9 ns late. reltol=1e-4 with a 5 ns maximum step agrees with the reference within
* 0.2 % and costs about 45 % more (doc/notes/convergence.md). A mismatch sample is read for its
* level only, which agrees within 1.3 mV at 3e-4, so the samples keep 3e-4 to hold CI within
* its CPU budget.
.option klu reltol=1e-4
.csparam mismatch_run = {MC_MM_SWITCH}

.control
set num_threads=1
if mismatch_run > 0.5
  option reltol=3e-4
end
save v(vdd) v(vbb) v(ready) v(xdut.pck) v(xdut.cmpck) i(vdd) i(vref)
tran 0.5n 17u 0 5n
write retention.raw

* LEVEL, 16 us window after 1 us of settling
meas tran vbb_mean_v avg v(vbb) from=1u to=17u

* SUPPLY CURRENT
meas tran idd avg i(vdd) from=1u to=17u
meas tran iref avg i(vref) from=1u to=17u
let idd_avg_ua = -1e6*idd
let iref_avg_ua = -1e6*iref

* PUMP PERIODS IN THE WINDOW
meas tran pck_area integ v(xdut.pck) from=1u to=17u
let pump_periods = floor(pck_area/(v(vdd)[0]*25n) + 0.5)
meas tran ready_min min v(ready) from=1u to=17u

print vbb_mean_v idd_avg_ua iref_avg_ua pump_periods ready_min
.endc
.end
