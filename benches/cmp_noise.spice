* vbb_cmp input-referred noise at the start of integration, estimated from .noise

.param rhold=1m decinit=0 vinset=0 ckinit={vdd}

* SUPPLIES AND REFERENCE
VDDC vddc 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 1k

* WELL AT THE SWITCHING POINT
VBBS vbbs 0 {-vref*8/7}
RBB vbbs vbb 100
CBB vbb 0 50p

* DIVIDER AND COMPARATOR
* VIN carries the small signal into VMID, so the input-referred noise is at VMID.
XDIV vref vmiddiv vbb 0 vbb_div
VIN vmid vmiddiv dc {vinset} ac 1
XCMP cmpck vmid dec vddc 0 vbb_cmp
XLOAD dec 0 0 vddc vddc decload sky130_fd_sc_hd__inv_1

* COMPARATOR CLOCK
* High throughout for .noise, so it sees the evaluation state. The decision-time transient starts
* low, in reset, and rises at 10 ns.
VCK cmpck 0 pulse({ckinit} {vdd} 10n 1n 1n 24n 100n)

* OUTPUTS HELD AT RESET
* With CMPCK high, a DC solution of the free latch is either regenerated or metastable, and neither is
* the start of integration. Both outputs are therefore held at 0 V, their level when the reset switches
* open, so the tail is on and the pair conducts through the cross PMOS into the outputs. The hold
* currents are sensed as voltages, since they carry the integrated signal. The decision-time
* transient lifts the hold.
RH1 xcmp.out1 hold1 {rhold}
RH2 xcmp.out2 hold2 {rhold}
VH1 hold1 0 0
VH2 hold2 0 0
HS1 sense1 0 VH1 1
HS2 sense2 0 VH2 1

* LINEAR DIVIDER
* The body of res_xhigh_po is a voltage-dependent resistor, which ngspice makes noiseless, so only the
* unit heads of vbb_div make noise. This copy with linear resistors of the unit's operating-point value,
* the same MIMs and the 83 fF at VMID gives the divider's noise. VREF and VBB are AC grounds here.
RAU auxmid 0 1meg
RAL auxmid 0 1meg
XCAU auxmid 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCAL auxmid 0 sky130_fd_pr__cap_mim_m3_1 w=28.7 l=31.5
CAW auxmid 0 83f
VAUX auxin 0 dc 0 ac 1
RAUX auxin 0 1k

.ic v(dec)={decinit}

.control
set num_threads=1

op
let vddv = v(vddc)
set vdd = $&vddv
let halfv = vddv/2
set half = $&halfv

* DECISION TIME, 1 MV AT VMID
* As the comparator bench, with CMPCK from an ideal 1 ns edge and the latch from the opposite state
alterparam rhold = 1e12
alterparam ckinit = 0
alterparam vinset = 1m
alterparam decinit = 0
reset
tran 0.05n 40n
meas tran tdr trig v(cmpck) val=$half rise=1 targ v(dec) val=$half rise=1
set tdrise = $&tdr
alterparam vinset = -1m
alterparam decinit = $vdd
reset
tran 0.05n 40n
meas tran tdf trig v(cmpck) val=$half rise=1 targ v(dec) val=$half fall=1
let tdec_ns = 1e9*max($tdrise, tdf)
set tdec = $&tdec_ns

* NOISE BANDWIDTH
* The integration is a boxcar of length t_int, whose noise bandwidth is 1/(2 t_int). t_int is taken
* as half the decision time, the rest being the tail turn-on, the regeneration and the latch.
let bw = 1e9/(4*tdec_ns)
let bw_mhz = bw/1e6
set bwv = $&bw
print tdec_ns bw_mhz

* OPERATING POINT, START OF INTEGRATION
alterparam rhold = 1m
alterparam ckinit = $vdd
alterparam vinset = 0
reset
op
let itail_ua = 1e6*(i(vh1) + i(vh2))
let idiv = -i(vrefs)
let runit = (v(vref) - v(vmiddiv))/(7*idiv)
set rupper = $&runit
print v(xcmp.p1) v(xcmp.p2) v(xcmp.tail) itail_ua runit
alter rau = 7*$rupper
alter ral = 8*$rupper

* NOISE
* From 1 kHz, since slower noise drifts like an offset between decisions
noise v(xcmp.p1,xcmp.p2) vin dec 20 1k $bwv 1
let vn = 1e6*inoise_total
let pair = 1e6*sqrt(inoise_total.m.xcmp.xmi1.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xcmp.xmi2.msky130_fd_pr__pfet_01v8^2)
let flicker = 1e6*sqrt(inoise_total.m.xcmp.xmi1.msky130_fd_pr__pfet_01v8.1overf^2 + inoise_total.m.xcmp.xmi2.msky130_fd_pr__pfet_01v8.1overf^2)
let cross = 1e6*sqrt(inoise_total.m.xcmp.xmp1.msky130_fd_pr__pfet_01v8_lvt^2 + inoise_total.m.xcmp.xmp2.msky130_fd_pr__pfet_01v8_lvt^2)
set vnp = $&vn
set vnpair = $&pair
set vnflicker = $&flicker
set vncross = $&cross

* The cross PMOS noise shows on P1 and P2 but returns through them, so little of it reaches the
* outputs. The hold currents give the integrated signal without it.
noise v(sense1,sense2) vin dec 20 1k $bwv
let vn = 1e6*inoise_total
set vno = $&vn

* Divider at VMID, and the same again from the replica at VRN. The kit's own divider is printed
* beside it to show what its silent bodies leave out.
noise v(auxmid) vaux dec 20 1k $bwv
let vn = 1e6*onoise_total
set vndiv = $&vn
noise v(vmiddiv) vin dec 20 1k $bwv
let vn = 1e6*onoise_total
set vnkit = $&vn

let vn_pair_uv_rms = $vnpair
let vn_pair_flicker_uv_rms = $vnflicker
let vn_cross_uv_rms = $vncross
let vn_div_uv_rms = $vndiv
let vn_div_kit_uv_rms = $vnkit
let vn_in_uv_rms = sqrt($vnp^2 + 2*$vndiv^2)
let vn_out_in_uv_rms = sqrt($vno^2 + 2*$vndiv^2)
let vn_vbb_uv_rms = vn_in_uv_rms*15/7
print vn_pair_uv_rms vn_pair_flicker_uv_rms vn_cross_uv_rms vn_div_uv_rms vn_div_kit_uv_rms vn_out_in_uv_rms vn_in_uv_rms vn_vbb_uv_rms
.endc
.end
