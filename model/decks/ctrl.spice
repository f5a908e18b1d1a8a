* controller supply current in fast mode and in retention frames, pumps skipped

.include build/routed/vbb_ctrl.spice

* SUPPLIES
* The controller has its own supply, so its current holds nothing of the bench drivers.
vctrl vddc 0 {vdd}
vdrv vddd 0 {vdd}

* STIMULUS
* CLK rises at 0, 50n, ... RSTN is released at 262.5n in retention mode. DEC is 1 for the
* decisions at 325n and 375n and 0 from then on, so READY is set at 450n and every period is
* skipped after it. MODE turns fast at 2512.5n.
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vrstn rstn_src 0 pwl(0 0 262n 0 263n {vdd})
vmode mode_src 0 pwl(0 0 2512n 0 2513n {vdd})
vdec dec_src 0 pwl(0 0 333n 0 334n {vdd} 433n {vdd} 434n 0)

xbclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
xbrstn rstn_src 0 0 vddd vddd rstn sky130_fd_sc_hd__buf_1
xbmode mode_src 0 0 vddd vddd mode sky130_fd_sc_hd__buf_1
xbdec dec_src 0 0 vddd vddd dec sky130_fd_sc_hd__buf_1

* CONTROLLER AND LOADS
xctrl clk mode rstn dec pck cmpck ready vddc 0 vbb_ctrl
cpck pck 0 5f
ccmpck cmpck 0 8f
cready ready 0 5f

.control
set num_threads=1
tran 0.5n 3.8u

* two whole retention frames, and twenty fast periods
meas tran iret avg i(vctrl) from=800n to=2400n
meas tran ifast avg i(vctrl) from=2700n to=3700n
meas tran ready_end find v(ready) at=3.79u
let ctrl_ret_na = -1e9*iret
let ctrl_fast_na = -1e9*ifast
let ready_set = ready_end gt v(vddc)[0]/2
print ctrl_ret_na ctrl_fast_na ready_set
.endc
.end
