vbb_cmp at low supply: a DEC of 1 must hold while VBB is above the level

.param vbbset=0 decinit=0

* SUPPLIES AND REFERENCE
VDDC vddc 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 1k

* WELL, 50 PF BEHIND A SOURCE RESISTANCE
VBBS vbbs 0 {vbbset}
RBB vbbs vbb 100
CBB vbb 0 50p

* COMPARATOR CLOCK, 20 MHZ
VCK ckin 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
XCKBUF ckin 0 0 vddc vddc cmpck sky130_fd_sc_hd__clkbuf_1

* DEVICE UNDER TEST
XDIV vref vmid vbb 0 vbb_div
XCMP cmpck vmid dec vddc 0 vbb_cmp
XLOAD dec 0 0 vddc vddc decload sky130_fd_sc_hd__inv_1

.ic v(dec)={decinit}

.control
set num_threads=1
op
let vddv = v(vddc)
set supply = $&vddv

* HOLD
* Twenty decisions with the latch starting at 1, as after a true pump decision
alterparam decinit = $supply
reset
tran 0.1n 1010n
meas tran dec_min min v(dec) from=40n to=1010n
let dec_hold = dec_min / $supply
print dec_hold

* SET
* The same twenty decisions from 0, to show whether the comparator decides at all
alterparam decinit = 0
reset
tran 0.1n 1010n
meas tran dec_max max v(dec) from=40n to=1010n
let dec_set = dec_max / $supply
print dec_set
.endc
.end
