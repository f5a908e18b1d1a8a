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
rload vbb 0 35k

.ic v(vbb)=-0.7

.control
set num_threads=1
save v(vdd) v(vbb) v(xdut.pck) v(xdut.xpump.e) v(xdut.xpump.f) i(vdd) i(vref)
+ @m.xdut.xpump.xmte.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xpump.xmtf.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.5n 8u

* LEVEL AND RIPPLE, 3 us settling then a 5 us window
meas tran vbb_mean_v avg v(vbb) from=3u to=8u
meas tran vbb_pp pp v(vbb) from=3u to=8u
let vbb_ripple_mv = vbb_pp*1e3

* EFFICIENCY
let pout = v(vbb)*v(vbb)/35k
let pin = -v(vdd)*(i(vdd)+i(vref))
meas tran pout_avg avg pout from=3u to=8u
meas tran pin_avg avg pin from=3u to=8u
let efficiency_pct = 100*pout_avg/pin_avg

* REVERSE CHARGE
* Charge pushed from a pump node back into VBB through either transfer NMOS, per
* pump period in the window. BSIM4 reports the channel current unsigned, so the
* direction is taken from the terminals: reverse while the pump node is above VBB.
let id_e = @m.xdut.xpump.xmte.msky130_fd_pr__nfet_g5v0d10v5[id]
let id_f = @m.xdut.xpump.xmtf.msky130_fd_pr__nfet_g5v0d10v5[id]
let irev = abs(id_e)*(v(xdut.xpump.e) gt v(vbb)) + abs(id_f)*(v(xdut.xpump.f) gt v(vbb))
meas tran qrev integ irev from=3u to=8u
meas tran pck_area integ v(xdut.pck) from=3u to=8u
let pump_periods = floor(pck_area/(v(vdd)[0]*25n) + 0.5)
let reverse_charge_fc = 1e15*qrev/pump_periods

print vbb_mean_v vbb_ripple_mv efficiency_pct reverse_charge_fc pump_periods
.endc
.end
