* divider ratio and current at two VBB levels

vref vrefsrc 0 {vref}
rref vrefsrc vref 1k
vwell vbb 0 -0.7
xdiv vref vmid vbb 0 vbb_div

.control
set num_threads=1
dc vwell -0.9 -0.5 0.4
let ratio = (v(vref) - v(vmid))/(v(vref) - v(vbb))
let div_ratio_deep = ratio[0]
let div_ratio_shallow = ratio[1]
let div_current_na = 1e9*i(vwell)[0]
let div_resistance_mohm = 1e-6*(v(vref)[0] - v(vbb)[0])/i(vwell)[0]
print div_ratio_deep div_ratio_shallow div_current_na div_resistance_mohm
.endc
.end
