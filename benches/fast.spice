* vbbgen regulation in fast mode at 20 uA (35 kOhm)

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vddio vddio 0 {vdd}
vmode mode 0 {vdd}
vrstn rstnsrc 0 pwl(0 0 50n 0 51n {vdd})
rrstn rstnsrc rstn 1k
vref vrefsrc 0 {vref}
rref vrefsrc vref 1k

.include benches/dut.spice

* LOAD
* 20 uA at -0.70 V (35 kOhm); a rating run sets iload
.param iload=20u
rload vbb 0 {0.7/iload}

.ic v(vbb)=-0.7

* SOLVER
* At the default reltol and a 0.5 ns step this deck agrees with its 0.1 ns reference run, and
* KLU gives the default solver's figures in less time (doc/notes/convergence.md).
.option klu

.control
set num_threads=1
save v(vdd) v(vbb) v(xdut.pck) v(xdut.p1) v(xdut.p2) v(xdut.na) v(xdut.nb) v(xdut.nc) v(xdut.nd) i(vdd) i(vref)
tran 0.5n 5u
let half = v(vdd)[0]/2
let tenth = v(vdd)[0]/10

* WINDOW
* From the first burst of pump periods after 1 us of settling to a later burst start: a burst
* starts at a rising PCK edge with no pump in the period before it. Of the bursts that start
* between 4 and 5 us, the one that finds VBB closest to its level at the first is taken, so the
* window holds whole limit cycles and the charge stored on the well hardly changes across it.
* Every PCK pulse is one CLK high phase, so its area counts the edges to search.
meas tran pck_all integ v(xdut.pck) from=0 to=5u
let edges = floor(pck_all/(v(vdd)[0]*25n) + 0.5)
let t_start = 0
let t_end = 0
let t_prev = 0
let vbb_start = 0
let best = 1
let k = 1
repeat $&edges
  meas tran t_edge when v(xdut.pck)=$&half rise=$&k
  meas tran vbb_edge find v(vbb) at=$&t_edge
  let burst = (t_edge - t_prev) gt 75n
  if burst
    if t_start = 0
      if t_edge ge 1u
        let t_start = t_edge
        let vbb_start = vbb_edge
      end
    end
    if t_edge ge 4u
      let miss = abs(vbb_edge - vbb_start)
      if miss lt best
        let best = miss
        let t_end = t_edge
      end
    end
  end
  let t_prev = t_edge
  let k = k + 1
end
let window_us = 1e6*(t_end - t_start)

* LEVEL AND RIPPLE
meas tran vbb_mean_v avg v(vbb) from=$&t_start to=$&t_end
meas tran vbb_pp pp v(vbb) from=$&t_start to=$&t_end
let vbb_ripple_mv = vbb_pp*1e3
meas tran vbb_end find v(vbb) at=$&t_end
let vbb_change_mv = 1e3*(vbb_end - vbb_start)

* EFFICIENCY
let rl = @rload[resistance]
let pout = v(vbb)*v(vbb)/rl
let pin = -v(vdd)*(i(vdd)+i(vref))
meas tran pout_avg avg pout from=$&t_start to=$&t_end
meas tran pin_avg avg pin from=$&t_start to=$&t_end
let efficiency_pct = 100*pout_avg/pin_avg

* PUMP PERIODS
meas tran pck_area integ v(xdut.pck) from=$&t_start to=$&t_end
let pump_periods = floor(pck_area/(v(vdd)[0]*25n) + 0.5)

* DEAD TIME, FIRST PUMP PERIOD OF THE WINDOW
* From a transfer gate reaching its latch node to the other branch's flying cap leaving
* 10 % of VDD, on port nets only, so the figure also reads the extracted core
let na_off = v(xdut.na) - v(xdut.nc)
let nb_off = v(xdut.nb) - v(xdut.nd)
meas tran t_na_off when na_off=$&tenth fall=1 from=$&t_start
meas tran t_p2_up when v(xdut.p2)=$&tenth rise=1 from=$&t_start
let t_half = t_start + 20n
meas tran t_nb_off when nb_off=$&tenth fall=1 from=$&t_half
meas tran t_p1_up when v(xdut.p1)=$&tenth rise=1 from=$&t_half
let dead_time_ns = 1e9*min(t_p2_up - t_na_off, t_p1_up - t_nb_off)

print vbb_mean_v vbb_ripple_mv efficiency_pct vbb_change_mv window_us pump_periods dead_time_ns
.endc
.end
