* lowest supply at which the controller clocks the comparator and DEC follows its input

.param vsup=1.3

.include build/routed/vbb_ctrl.spice

* SUPPLY
* Controller and comparator share one supply, as in the core.
vsup vdd 0 {vsup}

* INPUTS
* CLK and RSTN are unit pulses times the supply, so no input rises above its rail.
vclkunit clkunit 0 pulse(0 1 20n 0.5n 0.5n 24.5n 50n)
bclk clk 0 v = v(vdd)*v(clkunit)
vrstnunit rstnunit 0 pwl(0 0 100n 0 101n 1)
brstn rstn 0 v = v(vdd)*v(rstnunit)

* VMID 30 mV above the replica's level, so every decision asks for a pump
vmid vmid 0 30m

* CORE
xctrl clk vdd rstn dec pck cmpck ready vdd 0 vbb_ctrl
xcmp cmpck vmid dec vdd 0 vbb_cmp
cpck pck 0 5f
cready ready 0 5f

* The latch starts at its power-up DEC of 0, so only a decision can set it.
.ic v(dec)=0

.control
set num_threads=1

* BISECTION
* A supply passes when CMPCK has risen and DEC is 1 within eight periods of the RSTN release.
* The upper end must pass, or the floor has no bracket.
let lo = 0.5
let hi = 1.3
let floor_bracket = 0
let step = 0
repeat 8
  if step = 0
    let try = hi
  else
    let try = (lo + hi)/2
  end
  alterparam vsup = $&try
  reset
  tran 0.5n 500n
  meas tran ckmax max v(cmpck) from=100n to=500n > /dev/null
  meas tran decend find v(dec) at=499n > /dev/null
  let pass = (ckmax gt try/2) and (decend gt try/2)
  if step = 0
    let floor_bracket = pass
  else
    if pass
      let hi = try
    else
      let lo = try
    end
  end
  let step = step + 1
end
setplot const
let vdd_floor_v = hi
print vdd_floor_v floor_bracket
.endc
.end
