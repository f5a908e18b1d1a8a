* vbbgen whole sequence: wake-up, retention, return to fast mode under a 20 uA step

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vddio vddio 0 {vdd}
vrstn rstnsrc 0 pwl(0 0 100n 0 101n {vdd})
rrstn rstnsrc rstn 1k
vref vrefsrc 0 {vref}
rref vrefsrc vref 1k
* MODE to fast at 30 us, together with the load step. Retention lasts from READY to 30 us:
* the wake-up ends up to 1.5 pump steps below the switching point, and at tt the well
* takes about 23 us to drift back up to it, so a shorter phase would hold no retention pump.
vmode modesrc 0 pwl(0 0 30u 0 30.001u {vdd})
rmode modesrc mode 1k

.include benches/dut.spice

* LOAD
* 140 MOhm throughout, and 35 kOhm switched in at 30 us
rload vbb 0 140meg
vstep stepctl 0 pwl(0 0 30u 0 30.001u 1)
bstep vbb 0 i = v(vbb)*v(stepctl)/35k

.ic v(vbb)=0

* SOLVER
* Most of the deck is retention, where the pump idles, so the step may grow to 5 ns; reltol=1e-4
* as in the retention deck, because at 3e-4 the retention phase's supply current read 1.1 %
* high. KLU gives the default solver's figures in less time. The settings are compared with a
* 0.1 ns reference run in doc/notes/convergence.md.
.option klu reltol=1e-4

.control
set num_threads=1
save v(vdd) v(vbb) v(ready) v(xdut.pck) i(vdd)
tran 0.5n 34u 0 5n

* WAKE-UP
* READY must rise with VBB already in the window and stay high to the end
meas tran t_ready when v(ready)=0.55 rise=1
meas tran vbb_at_ready find v(vbb) when v(ready)=0.55 rise=1
let t_settled = t_ready + 10n
meas tran ready_low min v(ready) from=$&t_settled to=34u
let valid = (vbb_at_ready lt -0.65) * (vbb_at_ready gt -0.75) * (ready_low gt 0.55)

* RETENTION, 6 to 30 us
meas tran vbb_ret avg v(vbb) from=6u to=30u
meas tran pck_ret integ v(xdut.pck) from=6u to=30u
let ret_pump_periods = floor(pck_ret/(v(vdd)[0]*25n) + 0.5)

* RETENTION SUPPLY CURRENT
* The largest mean over any 16 us window of the phase, windows starting every 0.5 us from 6 us,
* so a window that holds the retention pump is among them
let ret_idd_worst_ua = 0
let window_start = 6u
repeat 17
  let window_end = window_start + 16u
  meas tran idd_window avg i(vdd) from=$&window_start to=$&window_end
  let ret_idd_worst_ua = max(ret_idd_worst_ua, -1e6*idd_window)
  let window_start = window_start + 0.5u
end

* FAST MODE AFTER THE STEP
meas tran vbb_peak max v(vbb) from=30u to=32u
meas tran vbb_fast avg v(vbb) from=32u to=34u
let droop_mv = 1000*(vbb_peak + 0.7)

* WORST LEVEL ERROR
let error_ret = abs(vbb_ret + 0.7)
let error_fast = abs(vbb_fast + 0.7)
let level_error_mv = 1000*(error_ret + error_fast + abs(error_ret - error_fast))/2
if valid = 0
  echo "# READY rose outside the window or fell again: the level error is void"
  let level_error_mv = 999
end

print level_error_mv droop_mv vbb_ret vbb_fast ret_pump_periods ret_idd_worst_ua t_ready vbb_at_ready ready_low
.endc
.end
