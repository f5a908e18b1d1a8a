vbb_ctrl block bench: wake-up, retention frames and return to fast mode

.include build/routed/vbb_ctrl.spice

* SUPPLIES
* The controller has its own supply so that idd_ret_ua holds nothing of the bench drivers.
vctrl vddc 0 {vdd}
vdrv vddd 0 {vdd}

* STIMULUS
* CLK rises at 0, 50n, ... and falls at 25n, 75n, ...
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vrstn rstn_src 0 pwl(0 0 262n 0 263n {vdd})
vmode mode_src 0 pwl(0 0 3220n 0 3221n {vdd})

* DEC holds a power-up 0 through the first wake-up decision, which must not set READY. It is 1
* for the next three and 0 for the fifth, so READY is set at 550n. It is 1 again from the
* retention decision at 575n on, and alternates 0, 1 every decision from 3325n in fast mode.
* Every change comes 8n after a falling CLK edge.
vdec dec_src 0 pwl(0 0 383n 0 384n {vdd} 533n {vdd} 534n 0 583n 0 584n {vdd} 3333n {vdd} 3334n 0
+ 3383n 0 3384n {vdd} 3433n {vdd} 3434n 0 r=3334n)

xbclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
xbrstn rstn_src 0 0 vddd vddd rstn sky130_fd_sc_hd__buf_1
xbmode mode_src 0 0 vddd vddd mode sky130_fd_sc_hd__buf_1
xbdec dec_src 0 0 vddd vddd dec sky130_fd_sc_hd__buf_1

* CONTROLLER AND LOADS
xctrl clk mode rstn dec pck cmpck ready vddc 0 vbb_ctrl
cpck pck 0 5f     $ clock driver input
ccmpck cmpck 0 8f $ comparator clock gates
cready ready 0 5f

.control
set num_threads=1
tran 0.5n 4.45u

let half = v(vddc)[0] / 2

* RETENTION SUPPLY CURRENT
* 700n to 2300n is two whole frames, each with one decision and one pump period.
meas tran idd_ret avg i(vctrl) from=700n to=2300n
let idd_ret_ua = -idd_ret * 1e6

* READY
* Measured from the RSTN release at 262.5n; the fifth decision ends at 550n. A READY set by the
* first decision's DEC = 0 would read about 90 ns.
meas tran t_ready when v(ready)=half rise=1
let t_ready_ns = (t_ready - 262.5e-9) * 1e9

* PUMP PERIODS
* Rising PCK edges, counted over the simulator's own time points
let high = v(pck) gt half
let points = length(high)
let rising = (high[1,points-1] - high[0,points-2]) gt 0.5
let when = time[1,points-1]

* Retention, 650n to 3050n: three frames with DEC held at 1, pump periods at 1400n, 2200n
* and 3000n, so 3 expected.
let in_ret = rising and (when ge 650e-9) and (when lt 3050e-9)
let pck_pulses_ret = mean(in_ret) * length(in_ret)

* Fast mode, 3390n to 4390n: twenty decisions alternating 1, 0 from 3375n, so 10 expected.
let in_fast = rising and (when ge 3390e-9) and (when lt 4390e-9)
let pck_pulses_fast = mean(in_fast) * length(in_fast)

print pck_pulses_fast
print pck_pulses_ret
print t_ready_ns
print idd_ret_ua
.endc

.end
