* vbbgen start-up from a 2 us supply ramp with every node at 0

.param startmode=1
.param rstn_release=2u

* SUPPLIES AND CONTROLS
vdd vdd 0 pwl(0 0 2u {vdd})
vddio vddio 0 pwl(0 0 2u {vdd})
vmode mode 0 pwl(0 0 2u {vdd*startmode})
* A release during the ramp follows the ramp, so RSTN stays within its rail
vrstn rstnsrc 0 pwl(0 0 {rstn_release} 0 {rstn_release+1n} {vdd*min(1, (rstn_release+1n)/2u)}
+ {max(2u, rstn_release+2n)} {vdd})
rrstn rstnsrc rstn 1k
vref vrefsrc 0 {vref}
rref vrefsrc vref 1k

.include benches/dut.spice
.include build/saves/dut.spice

* LOAD
* startmode 1 is fast mode at 20 uA, startmode 0 retention at 5 nA
rload vbb 0 {startmode > 0.5 ? 35k : 140meg}

* SOLVER
* At the default reltol a floating node inside a series stack of the comparator drifts beyond
* the rails and takes the stress maximum. reltol=3e-4 agrees with a 0.1 ns reference run at tt
* and ff_hot, as 1e-4 did at a quarter more cost, and the 5 ns maximum step costs less than a
* 0.5 ns one at the same figures (doc/notes/convergence.md).
.option klu reltol=3e-4

.control
set num_threads=1
tran 0.5n 7u 0 5n uic
* lower of the two latch nodes, over VDD: near -1 once the latch has resolved
let latch_low = (v(xdut.nc)+v(xdut.nd)-abs(v(xdut.nc)-v(xdut.nd)))/(2*v(vdd)[length(v(vdd))-1])
write startup.raw
.endc
.end
