* vbbgen unregulated: VREF at VDD so every period pumps, 1 uA in all

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vddio vddio 0 {vdd}
vmode mode 0 {vdd}
vrstn rstnsrc 0 pwl(0 0 50n 0 51n {vdd})
rrstn rstnsrc rstn 1k
vref vrefsrc 0 {vdd}
rref vrefsrc vref 1k

.include benches/dut.spice

* LOAD
* with the divider's 0.32 uA at VBB near -1 V, 1.5 MOhm makes 1 uA in all
rload vbb 0 1.5meg

.ic v(vbb)=-0.95

* SOLVER
* At the default reltol and a 0.5 ns step this deck agrees with its 0.1 ns reference run, and
* KLU gives the default solver's figures in less time (doc/notes/convergence.md).
.option klu

.control
set num_threads=1
save v(vdd) v(vbb) i(vref)
tran 0.5n 4u
meas tran vbb_end avg v(vbb) from=3u to=4u
meas tran iref avg i(vref) from=3u to=4u
let vbb_ratio_pct = -100*vbb_end/v(vdd)[0]
let iload_ua = 1e6*(-vbb_end/1.5meg - iref)
print vbb_ratio_pct iload_ua
.endc
.end
