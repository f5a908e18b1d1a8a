* capacitance on VBB with the pump idle, and the array's leakage against VBB

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vref vrefsrc 0 {vref}
rref vrefsrc vref 1k

* WELL
* every load on VBB: the pump with PCK low, the divider, the comparator's input and the array
vwell vbb 0 dc -0.7 ac 1
xbuf vss vss vss vdd vdd pck sky130_fd_sc_hd__clkbuf_2
xdrv pck ia ib p1 p2 q1 q2 vdd vss vbb_clkdrv
xecg ia ib q1 q2 na nb nc nd vdd vss vbb_ecg
xpump p1 p2 na nb nc nd e f vbb vdd vss vbb_pump
xwells e f nc nd vbb vdd vss vbb_wells
xdiv vref vmid vbb vss vbb_div
xcmp vss vmid dec vdd vss vbb_cmp
xarray vbb vdd vss gaincell_array
.include circuits/vbb_wells.spice
.include benches/gaincell_array.spice

* ARRAY ALONE
varray vbba 0 -0.7
xarraya vbba vdd vss gaincell_array

.control
set num_threads=1
ac lin 1 1meg 1meg
let well_pf = 1e12*imag(-i(vwell))/(2*pi*1e6)
print well_pf

dc varray -0.9 0 0.3
let iarray = i(varray)
let array_pa_09 = 1e12*iarray[0]
let array_pa_06 = 1e12*iarray[1]
let array_pa_03 = 1e12*iarray[2]
let array_pa_00 = 1e12*iarray[3]
print array_pa_09 array_pa_06 array_pa_03 array_pa_00
.endc
.end
