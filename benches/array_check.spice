* gain-cell array: two-device leakage model against 256 separate write transistors

.include benches/gaincell_array.spice
.include benches/gaincell_array256.spice

* SUPPLIES
vdd vdd 0 {vdd}

* WELLS
* each model on its own well, both driven by the same source through ammeters
vbb vbbsrc 0 dc -0.7 ac 1
vlump vbbsrc wlump 0
vsep vbbsrc wsep 0
xlump wlump vdd 0 gaincell_array
xsep wsep vdd 0 gaincell_array256

.option gmin=1e-15

.control
set num_threads=1

* LEAKAGE AGAINST VBB
dc vbb -1.0 0 0.05
let ilump = -i(vlump)
let isep = -i(vsep)
meas dc ilump_070 find ilump at=-0.7
meas dc isep_070 find isep at=-0.7
meas dc ilump_100 find ilump at=-1.0
meas dc isep_100 find isep at=-1.0
meas dc ilump_000 find ilump at=0
meas dc isep_000 find isep at=0
let leak_lump_070_na = 1e9*ilump_070
let leak_sep_070_na = 1e9*isep_070
let leak_error_070_pct = 100*(ilump_070 - isep_070)/isep_070
let leak_error_100_pct = 100*(ilump_100 - isep_100)/isep_100
let leak_error_000_pct = 100*(ilump_000 - isep_000)/isep_000
print leak_lump_070_na leak_sep_070_na leak_error_070_pct leak_error_100_pct leak_error_000_pct

* WELL CAPACITANCE AT -0.70 V, 1 MHZ
ac lin 1 1meg 1meg
let c_lump_pf = 1e12*imag(-i(vlump))/(2*pi*1e6)
let c_sep_pf = 1e12*imag(-i(vsep))/(2*pi*1e6)
let cap_error_pct = 100*(c_lump_pf - c_sep_pf)/c_sep_pf

print c_lump_pf c_sep_pf cap_error_pct
.endc
.end
