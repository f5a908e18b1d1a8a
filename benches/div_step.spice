vbb_div with the comparator idle: VMID after a VBB step

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 1k

* WELL
* 50 mV down at 20 ns; with the MIMs in balance VMID follows by 7/15 of it at once
VBB vbb 0 pwl(0 -0.70 20n -0.70 21n -0.75)

* DEVICE UNDER TEST
* The MIMs were trimmed on this step with the comparator idle (CMPCK low).
XDIV vref vmid vbb 0 vbb_div
XCMP 0 vmid dec vdd 0 vbb_cmp
.include circuits/vbb_cmp.spice

.control
set num_threads=1
tran 1n 40u
let vmid_start = v(vmid)[0]
meas tran vmid_end find v(vmid) at=40u
meas tran vmid_50n find v(vmid) at=71n
meas tran vmid_1u find v(vmid) at=1.021u
let settled_mv = (vmid_end - vmid_start) * 1000
let step_ratio = (vmid_50n - vmid_start) / (vmid_end - vmid_start)
let step_err_50n_mv = (vmid_50n - vmid_end) * 1000
let step_err_1u_mv = (vmid_1u - vmid_end) * 1000
print settled_mv step_ratio step_err_50n_mv step_err_1u_mv
.endc

.end
