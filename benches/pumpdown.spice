* vbbgen pump-down from 0 V, fast mode, well and array only

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vddio vddio 0 {vdd}
vmode mode 0 {vdd}
vrstn rstnsrc 0 pwl(0 0 100n 0 101n {vdd})
rrstn rstnsrc rstn 1k
vref vrefsrc 0 {vref}
rref vrefsrc vref 1k

.include benches/dut.spice
.include build/saves/dut.spice

.ic v(vbb)=0

* SOLVER
* At the default reltol a floating node inside a series stack of the comparator drifts beyond
* the rails and takes the stress maximum. reltol=3e-4 agrees with a 0.1 ns reference run at tt
* and ff_hot, as 1e-4 did at a fifth more cost, and the 5 ns maximum step costs less than a
* 0.5 ns one at the same figures (doc/notes/convergence.md).
.option klu reltol=3e-4

.control
set num_threads=1
tran 0.5n 5.1u 0 5n
write pumpdown.raw
.endc
.end
