* vbbgen unregulated from 0 V: VREF at VDD so every period pumps, 1 uA in all

* SUPPLIES AND CONTROLS
* VDD ramps from 0 over 2 us as in the start-up bench, which is closer to a real power-up than a
* step. VREF and MODE follow the ramp, and RSTN is released at its end.
vdd vdd 0 pwl(0 0 2u {vdd})
vddio vddio 0 pwl(0 0 2u {vdd})
vmode mode 0 pwl(0 0 2u {vdd})
vrstn rstnsrc 0 pwl(0 0 2u 0 2.001u {vdd})
rrstn rstnsrc rstn 1k
vref vrefsrc 0 pwl(0 0 2u {vdd})
rref vrefsrc vref 1k

.include benches/dut.spice

* LOAD
* as the unregulated bench, 1 uA in all with VBB near -1 V
rload vbb 0 1.5meg

.ic v(vbb)=0

* SOLVER
* At the default reltol and a 0.5 ns step this deck agrees with its 0.1 ns reference run, and
* KLU gives the default solver's figures in less time (doc/notes/convergence.md).
.option klu

.control
set num_threads=1
save v(vdd) v(vbb) i(vref) v(xdut.dec) v(xdut.pck)
* Near the lowest supply that starts the core, VBB still creeps after 12 us, so the run is 20 us.
tran 0.5n 20u uic
write unregulated_start.raw

* LAST MICROSECOND
* Both ends of the change fall on the same clock phase, so the ripple cancels.
meas tran vbb_end avg v(vbb) from=19u to=20u
meas tran iref avg i(vref) from=19u to=20u
meas tran vbb_back find v(vbb) at=19u
meas tran vbb_last find v(vbb) at=20u
let vdd_end = v(vdd)[length(v(vdd))-1]
let vbb_ratio_pct = -100*vbb_end/vdd_end
let dvbb_last_us_mv = 1000*(vbb_last - vbb_back)
let iload_ua = 1e6*(-vbb_end/1.5meg - iref)
print vbb_ratio_pct dvbb_last_us_mv iload_ua
.endc
.end
