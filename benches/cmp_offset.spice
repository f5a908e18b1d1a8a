vbb_cmp alone: switching point at VMID and decision time

.param vmidset=0 decinit=0

* SUPPLIES
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}

* VMID SOURCE
* A copy of the comparator's own VRN network (seven units parallel to eight, and the two MIMs)
* stands in for the divider. It has the divider's Thevenin resistance and capacitance, so a kick
* lands on both inputs alike, and the divider's own mismatch stays out of the comparator's offset.
VMS vms 0 {vmidset}
XSA1 vmid sa1 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XSA2 sa1  sa2 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XSA3 sa2  sa3 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XSA4 sa3  sa4 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XSA5 sa4  sa5 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XSA6 sa5  sa6 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XSA7 sa6  vms 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XSB1 vmid sb1 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XSB2 sb1  sb2 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XSB3 sb2  sb3 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XSB4 sb3  sb4 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XSB5 sb4  sb5 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XSB6 sb5  sb6 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XSB7 sb6  sb7 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XSB8 sb7  vms 0 sky130_fd_pr__res_xhigh_po w=0.69 l=158.5
XCSU1 vmid vms sky130_fd_pr__cap_mim_m3_1 w=16.54 l=30
XCSU2 vmid vms sky130_fd_pr__cap_mim_m3_1 w=16.54 l=30
XCSL1 vmid vms sky130_fd_pr__cap_mim_m3_1 w=15.06 l=30
XCSL2 vmid vms sky130_fd_pr__cap_mim_m3_1 w=15.06 l=30

* COMPARATOR CLOCK
VCK ckin 0 pulse(0 {vdd} 2n 1n 1n 24n 50n)
XCKBUF ckin 0 0 vddb vddb cmpck sky130_fd_sc_hd__clkbuf_1

* DEVICE UNDER TEST
XCMP cmpck vmid dec vddc 0 vbb_cmp
XLOAD dec 0 0 vddb vddb decload sky130_fd_sc_hd__inv_1

.ic v(dec)={decinit}

* A decision on a few uV needs more accuracy than the default reltol gives.
.option reltol=1e-4

.control
set num_threads=1

op
let vddv = v(vddc)
set vdd = $&vddv
let halfv = vddv/2
set half = $&halfv

* res_xhigh_po can converge to a false operating point, so both inputs are checked against 0 V.
let opfault = (abs(v(vmid)) gt 1m) or (abs(v(xcmp.vrn)) gt 1m)
set opok = 1
if opfault
  echo "ERROR: false operating point on VMID or VRN"
  set opok = 0
end

* SWITCHING POINT
* Bisection on VMID, one decision a run from its own operating point. At both ends of the range
* the latch starts in the wrong state, so a comparator that never decides is caught. DEC is read
* at 26 ns, just before CMPCK falls, because the extracted comparator needs most of the clock-high
* phase at ss_cold. Thirteen steps over 30 mV leave 4 uV of uncertainty.
set lo = -0.015
set hi = 0.015
set bracket = 1
alterparam vmidset = $lo
alterparam decinit = $vdd
reset
tran 0.1n 26.5n
meas tran decend find v(dec) at=26n > /dev/null
if decend gt $half
  set bracket = 0
end
alterparam vmidset = $hi
alterparam decinit = 0
reset
tran 0.1n 26.5n
meas tran decend find v(dec) at=26n > /dev/null
if decend lt $half
  set bracket = 0
end
repeat 13
  let mid = ($lo + $hi)/2
  set midv = $&mid
  alterparam vmidset = $midv
  reset
  tran 0.1n 26.5n
  meas tran decend find v(dec) at=26n > /dev/null
  if decend gt $half
    set hi = $midv
  else
    set lo = $midv
  end
end
let tripv = ($lo + $hi)/2
set trip = $&tripv
let offset_mv = 1000*tripv
if $bracket eq 0
  echo "ERROR: the VMID range does not bracket the switching point"
  let offset_mv = 1e3
end
if $opok eq 0
  let offset_mv = 1e3
end
print offset_mv

* DECISION TIME, 1 MV OVERDRIVE
* The latch starts from the opposite state, set by .ic, so DEC must toggle.
let vset = $trip + 1m
set vsetv = $&vset
alterparam vmidset = $vsetv
alterparam decinit = 0
reset
tran 0.05n 26.5n
let tdr = -1
meas tran tdr trig v(cmpck) val=$half rise=1 targ v(dec) val=$half rise=1 > /dev/null
set tdrise = $&tdr
let vset = $trip - 1m
set vsetv = $&vset
alterparam vmidset = $vsetv
alterparam decinit = $vdd
reset
tran 0.05n 26.5n
let tdf = -1
meas tran tdf trig v(cmpck) val=$half rise=1 targ v(dec) val=$half fall=1 > /dev/null
let tdec_ns = 1e9*max($tdrise, tdf)
if $tdrise lt 0 or tdf lt 0
  echo "ERROR: no decision with 1 mV overdrive"
  let tdec_ns = 1e3
end
print tdec_ns
.endc

.end
