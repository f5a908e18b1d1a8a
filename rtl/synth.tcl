yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/rtl

read_liberty -lib $liberty
read_verilog -sv rtl/vbb_ctrl.sv
hierarchy -check -top vbb_ctrl
synth -top vbb_ctrl -flatten

# CELL MAPPING
# The low-power isolation cells look like latches and gates to abc, so they are kept out.
# clkinv_1 has more gate width than inv_1 in the same area, and the prescaler inverters toggle with every count.
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *clkinv*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge
check -assert
tee -o $out/vbb_ctrl.stat stat -liberty $liberty

# NETLISTS
write_verilog -noattr -noexpr $out/vbb_ctrl.v
write_json $out/vbb_ctrl.json
