* vbbgen with the gain-cell array and the bench's input drivers

.include circuits/vbbgen.spice
.include circuits/vbb_wells.spice
.include build/routed/vbb_ctrl.spice
.include benches/gaincell_array.spice

* CLOCK
* 20 MHz, first rising edge at 20 ns, through a kit buffer on the bench's own supply;
* the amplitude follows that supply so a ramped start-up sees no input above its rail
vclkunit clkunit 0 pulse(0 1 20n 0.5n 0.5n 24.5n 50n)
bclk clksrc 0 v = v(vddio)*v(clkunit)
rclk clksrc clkin 1k
xclkbuf clkin 0 0 vddio vddio clk sky130_fd_sc_hd__clkbuf_4

* DEVICE AND WELL
xdut vdd 0 vbb vref clk mode rstn ready vbbgen
xarray vbb vdd 0 gaincell_array
cready ready 0 10f
