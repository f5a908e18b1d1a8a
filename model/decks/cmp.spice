* comparator switching point at VMID, decision time, decision charge and idle current

.param vbbset=-0.7 decinit=0 ckper=50n

* SUPPLIES AND REFERENCE
* The comparator has its own supply so that its current is measured alone.
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 1k

* WELL, 50 PF BEHIND A SOURCE RESISTANCE
vbbs vbbs 0 {vbbset}
rbb vbbs vbb 100
cbb vbb 0 50p

* COMPARATOR CLOCK
vck ckin 0 pulse(0 {vdd} 10n 1n 1n 24n {ckper})
xckbuf ckin 0 0 vddb vddb cmpck sky130_fd_sc_hd__clkbuf_1

* DEVICE UNDER TEST
xdiv vref vmid vbb 0 vbb_div
xcmp cmpck vmid dec vddc 0 vbb_cmp
xload dec 0 0 vddb vddb decload sky130_fd_sc_hd__inv_1

.ic v(dec)={decinit}

* A 2 mV decision needs more accuracy than the default reltol gives.
.option reltol=1e-4

.control
set num_threads=1

op
let vddv = v(vddc)
set vdd = $&vddv
let halfv = vddv/2
set half = $&halfv

* SWITCHING POINT
* Bisection on the VBB source over a range wide enough for any divider ratio, one decision a run.
* The switching point is read at VMID, so it carries no assumption about the divider.
set lo = -1.1
set hi = -0.3
set bracket = 1
alterparam vbbset = $lo
alterparam decinit = $vdd
reset
tran 0.1n 30n
meas tran decend find v(dec) at=29n > /dev/null
if decend gt $half
  set bracket = 0
end
alterparam vbbset = $hi
alterparam decinit = 0
reset
tran 0.1n 30n
meas tran decend find v(dec) at=29n > /dev/null
if decend lt $half
  set bracket = 0
end
repeat 20
  let mid = ($lo + $hi)/2
  set midv = $&mid
  alterparam vbbset = $midv
  reset
  tran 0.1n 30n
  meas tran decend find v(dec) at=29n > /dev/null
  if decend gt $half
    set hi = $midv
  else
    set lo = $midv
  end
end
let tripv = ($lo + $hi)/2
set trip = $&tripv
alterparam vbbset = $trip
reset
tran 0.1n 30n
meas tran vmidtrip find v(vmid) at=10n > /dev/null
meas tran vbbtrip find v(vbb) at=10n > /dev/null
let switch_mid_mv = 1e3*vmidtrip
let switch_vbb_v = vbbtrip
let cmp_bracket = $bracket
print switch_mid_mv switch_vbb_v cmp_bracket

* DECISION TIME, ABOUT 1 MV OVERDRIVE AT VMID
* The latch starts from the opposite state, set by .ic, so DEC must toggle.
let vset = $trip + 2.2m
set vsetv = $&vset
alterparam vbbset = $vsetv
alterparam decinit = 0
reset
tran 0.05n 30n
let tdr = -1
meas tran tdr trig v(cmpck) val=$half rise=1 targ v(dec) val=$half rise=1 > /dev/null
set tdrise = $&tdr
let vset = $trip - 2.2m
set vsetv = $&vset
alterparam vbbset = $vsetv
alterparam decinit = $vdd
reset
tran 0.05n 30n
let tdf = -1
meas tran tdf trig v(cmpck) val=$half rise=1 targ v(dec) val=$half fall=1 > /dev/null
let decide_ns = 1e9*max($tdrise, tdf)
let decide_ok = ($tdrise gt 0) and (tdf gt 0)
print decide_ns decide_ok

* IDLE CURRENT AND DECISION CHARGE
* One CMPCK pulse every 800 ns, VBB 2 mV (at VMID) above the switching point
alterparam ckper = 800n
let vset = $trip + 2.2m
set vsetv = $&vset
alterparam vbbset = $vsetv
alterparam decinit = 0
reset
tran 0.2n 1610n
meas tran iidle avg i(vddc) from=400n to=800n > /dev/null
meas tran qdec integ i(vddc) from=805n to=860n > /dev/null
let cmp_idle_na = -1e9*iidle
let cmp_decision_fc = -1e15*(qdec - iidle*55n)
print cmp_idle_na cmp_decision_fc
.endc
.end
