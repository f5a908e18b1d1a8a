* pump, ECG and clock driver: charge and supply charge per period against VBB, then idle

.param tclk=50n tlevel=300n

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* PUMP CLOCK
* pumps every period through the six VBB levels, then held low as in skipped periods
vpck pcksrc 0 pulse(0 {vdd} 10n 0.3n 0.3n {tclk/2-0.3n} {tclk} 36)
rpck pcksrc pckin 500
xbuf pckin vss vss vdd vdd pck sky130_fd_sc_hd__clkbuf_2

* WELL
* stepped through six levels of 300 ns each, then -0.70 V while idle, through 100 Ohm
vwell wellsrc 0 pwl(0 -0.1 300n -0.1 301n -0.25 600n -0.25 601n -0.4 900n -0.4 901n -0.55
+ 1200n -0.55 1201n -0.7 1500n -0.7 1501n -0.85 1800n -0.85 1801n -0.7)
rwell wellsrc vbb 100
cwell vbb 0 50p

* CORE
xdrv pck ia ib p1 p2 q1 q2 vdd vss vbb_clkdrv
xecg ia ib q1 q2 na nb nc nd vdd vss vbb_ecg
xpump p1 p2 na nb nc nd e f vbb vdd vss vbb_pump
xwells e f nc nd vbb vdd vss vbb_wells
.include circuits/vbb_wells.spice

.ic v(vbb)=-0.1

.control
set num_threads=1
save v(vbb) i(vwell) i(vdd)
tran 0.5n 2.3u

* PER LEVEL
* the three periods whose PCK rises at 110n, 160n and 210n past the level's start
foreach level 0 1 2 3 4 5
  let start = 110e-9 + 300e-9*$level
  let stop = start + 150e-9
  meas tran vbb_$level avg v(vbb) from=$&start to=$&stop
  meas tran qwell_$level integ i(vwell) from=$&start to=$&stop
  meas tran qdd_$level integ i(vdd) from=$&start to=$&stop
  let q_pump_pc_$level = -qwell_$level/3*1e12
  let q_supply_pc_$level = -qdd_$level/3*1e12
  print vbb_$level q_pump_pc_$level q_supply_pc_$level
end

* IDLE
* PCK low from 1810 ns on, VBB at -0.70 V
meas tran iidle_well avg i(vwell) from=2000n to=2300n
meas tran iidle_supply avg i(vdd) from=2000n to=2300n
let idle_well_na = 1e9*iidle_well
let idle_supply_na = -1e9*iidle_supply
print idle_well_na idle_supply_na
.endc
.end
