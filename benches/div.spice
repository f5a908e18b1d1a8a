vbb_div alone at the level

* REFERENCE AND WELL
VREF vref 0 {vref}
VBB vbb 0 {-vref * 8 / 7}

* DEVICE UNDER TEST
XDIV vref vmid vbb 0 vbb_div

.control
set num_threads=1
op
let vmid_mv = v(vmid) * 1000
print vmid_mv
.endc

.end
