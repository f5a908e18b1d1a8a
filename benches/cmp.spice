vbb_cmp block testbench

.param vbbset=-0.7 decinit=0 ckper=50n

* SUPPLIES AND REFERENCE
* The comparator has its own supply so that its current is measured alone.
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 1k

* WELL, 50 pF BEHIND A SOURCE RESISTANCE
VBBS vbbs 0 {vbbset}
RBB vbbs vbb 100
CBB vbb 0 50p

* COMPARATOR CLOCK
VCK ckin 0 pulse(0 {vdd} 10n 1n 1n 24n {ckper})
XCKBUF ckin 0 0 vddb vddb cmpck sky130_fd_sc_hd__clkbuf_1

* DEVICE UNDER TEST
XDIV vref vmid vbb 0 vbb_div
XCMP cmpck vmid dec vddc 0 vbb_cmp
XLOAD dec 0 0 vddb vddb decload sky130_fd_sc_hd__inv_1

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

* VBB change for 1 mV at VMID (15/7)
set gain = 2.14286

* ideal switching point, VMID at 0 V
let vswv = -8*v(vrefs)/7
set vsw = $&vswv

* res_xhigh_po can converge to a false operating point, so VMID is checked against the unit ratio.
let vmidx = (8*v(vref) + 7*v(vbb))/15
let opfault = abs(v(vmid) - vmidx) gt 1m
set opok = 1
if opfault
  echo "ERROR: divider operating point off the 7:8 ratio"
  set opok = 0
end

* SWITCHING POINT
* Bisection on the VBB source, one decision a run. Each run starts from its own operating point,
* so VMID is settled and the result carries no memory of the previous step. At both ends of the
* range the latch starts in the wrong state, so a comparator that never decides is caught.
let lov = $vsw - 0.03
set lo = $&lov
let hiv = $vsw + 0.03
set hi = $&hiv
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
repeat 16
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
meas tran vbbtrip find v(vbb) at=10n > /dev/null
let offset_mv = (vbbtrip - ($vsw))*1000
if $bracket eq 0
  echo "ERROR: the VBB range does not bracket the switching point"
  let offset_mv = 1e3
end
if $opok eq 0
  let offset_mv = 1e3
end
print offset_mv

* DECISION TIME, 1 MV OVERDRIVE AT VMID
* The latch starts from the opposite state, set by .ic, so DEC must toggle.
let vset = $trip + $gain*1m
set vsetv = $&vset
alterparam vbbset = $vsetv
alterparam decinit = 0
reset
tran 0.05n 30n
let tdr = -1
meas tran tdr trig v(cmpck) val=$half rise=1 targ v(dec) val=$half rise=1 > /dev/null
set tdrise = $&tdr
let vset = $trip - $gain*1m
set vsetv = $&vset
alterparam vbbset = $vsetv
alterparam decinit = $vdd
reset
tran 0.05n 30n
let tdf = -1
meas tran tdf trig v(cmpck) val=$half rise=1 targ v(dec) val=$half fall=1 > /dev/null
let tdec_ns = 1e9*max($tdrise, tdf)
if $tdrise lt 0 or tdf lt 0
  echo "ERROR: no decision with 1 mV overdrive"
  let tdec_ns = 1e3
end
print tdec_ns

* KICK, FAST MODE
* Five 50 ns periods with VMID 2 mV above and below the switching point. The latch starts in the
* opposite state, so every run must toggle DEC and keep it.
set kick = 0
set kickvm = 0
set kmean = 0
set errors = 0
foreach side -1 1
  let vset = $trip + $side*$gain*2m
  set vsetv = $&vset
  alterparam vbbset = $vsetv
  let dinit = (1 - ($side))*$vdd/2
  set dinitv = $&dinit
  alterparam decinit = $dinitv
  reset
  tran 0.1n 260n
  let dd = v(vmid) - v(xcmp.vrn)
  let vm = v(vmid)
  meas tran dd0 find dd at=5n > /dev/null
  meas tran vm0 find vm at=5n > /dev/null
  meas tran ddmax max dd from=10n to=260n > /dev/null
  meas tran ddmin min dd from=10n to=260n > /dev/null
  meas tran vmmax max vm from=10n to=260n > /dev/null
  meas tran vmmin min vm from=10n to=260n > /dev/null
  meas tran ddavg avg dd from=208n to=258n > /dev/null
  meas tran decend find v(dec) at=259n > /dev/null
  let k = 1000*max(abs(ddmax - dd0), abs(ddmin - dd0))
  let kvm = 1000*max(abs(vmmax - vm0), abs(vmmin - vm0))
  let km = 1000*(ddavg - dd0)
  let wrong = abs(decend - $dinitv) lt $half
  let errcount = $errors + wrong
  set errors = $&errcount
  if k gt $kick
    set kick = $&k
  end
  if kvm gt $kickvm
    set kickvm = $&kvm
  end
  if abs(km) gt abs($kmean)
    set kmean = $&km
  end
end
echo "kick_fast_mv = $kick"
echo "kick_vmid_fast_mv = $kickvm"
echo "kick_mean_fast_mv = $kmean"

* KICK, IDLE CURRENT AND ENERGY, RETENTION MODE
* One CMPCK pulse every 800 ns. The second period is measured, and DEC must hold through the first.
set kick = 0
set kmean = 0
set idle = 0
set energy = 0
alterparam ckper = 800n
foreach side -1 1
  let vset = $trip + $side*$gain*2m
  set vsetv = $&vset
  alterparam vbbset = $vsetv
  let dinit = (1 - ($side))*$vdd/2
  set dinitv = $&dinit
  alterparam decinit = $dinitv
  reset
  tran 0.2n 1610n
  let dd = v(vmid) - v(xcmp.vrn)
  meas tran dd0 find dd at=5n > /dev/null
  meas tran ddmax max dd from=10n to=1610n > /dev/null
  meas tran ddmin min dd from=10n to=1610n > /dev/null
  meas tran ddavg avg dd from=808n to=1608n > /dev/null
  meas tran iidle avg i(vddc) from=400n to=800n > /dev/null
  meas tran qdec integ i(vddc) from=805n to=860n > /dev/null
  meas tran dechold find v(dec) at=805n > /dev/null
  meas tran decend find v(dec) at=1605n > /dev/null
  let k = 1000*max(abs(ddmax - dd0), abs(ddmin - dd0))
  let km = 1000*(ddavg - dd0)
  let ina = -1e9*iidle
  let epj = -1e12*qdec*$vdd
  let wrong = (abs(dechold - $dinitv) lt $half) + (abs(decend - $dinitv) lt $half)
  let errcount = $errors + wrong
  set errors = $&errcount
  if k gt $kick
    set kick = $&k
  end
  if abs(km) gt abs($kmean)
    set kmean = $&km
  end
  if ina gt $idle
    set idle = $&ina
  end
  if epj gt $energy
    set energy = $&epj
  end
end
echo "kick_ret_mv = $kick"
echo "kick_mean_ret_mv = $kmean"
echo "idd_idle_na = $idle"
echo "e_dec_pj = $energy"
echo "dec_errors = $errors"
.endc

.end
