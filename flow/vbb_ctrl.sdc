current_design vbb_ctrl

set period 50
set half_period [expr {$period / 2.0}]

proc driver_pin {net} {
    get_pins -of_objects [get_nets $net] -filter "direction == output"
}

# Input pin of the gate that drives clock_net, on enable_net
proc enable_pin {clock_net enable_net} {
    set gate [get_full_name [get_cells -of_objects [driver_pin $clock_net]]]
    foreach pin [get_pins -of_objects [get_nets $enable_net] -filter "direction == input"] {
        if {[get_full_name [get_cells -of_objects $pin]] eq $gate} {
            return $pin
        }
    }
    error "no pin of $gate on $enable_net"
}

# CLOCK
create_clock -name CLK -period $period [get_ports CLK]

# GATED CLOCKS
# Each gated clock is -combinational on its gate's output, so its latency runs through the
# gate and never through the register that drives the enable.
create_generated_clock -name ready_clk -source [get_ports CLK] -combinational [driver_pin ready_clk]
create_generated_clock -name count_clk -source [get_ports CLK] -combinational -invert [driver_pin count_clk]

# FORWARDED CLOCKS
create_generated_clock -name PCK -source [get_ports CLK] -combinational [get_ports PCK]
create_generated_clock -name CMPCK -source [get_ports CLK] -combinational -invert [get_ports CMPCK]

# RIPPLE PRESCALER
# A divided clock on a flop's own output crashes the clock-tree builder, so these three are
# created only once the tree is built. Each stage toggles on the falling edge of the one before.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set master count_clk
    foreach stage {0 1 2} {
        set output [driver_pin "count\[$stage\]"]
        set flop [get_cells -of_objects $output]
        create_generated_clock -name count$stage -master_clock $master \
            -source [get_pins -of_objects $flop -filter "is_register_clock == 1"] \
            -edges {2 4 6} $output
        set master count$stage
    }
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# DEC comes from the comparator latch, which CMPCK starts at the falling CLK edge. CMPCK
# rises up to 4 ns after that edge at ss_cold and the comparator decides about 8 ns later.
set_input_delay -clock CLK -clock_fall -max 15 [get_ports DEC]
set_input_delay -clock CLK -clock_fall -min 2 [get_ports DEC]

# MODE only enters the two-flop synchroniser and the set input of its clock request latch.
# A release of RSTN finds every register either without a pending change or held clear by
# count_run, and at worst delays run by one period.
set_false_path -from [get_ports {MODE RSTN}]

# OUTPUTS
# PCK and CMPCK are clocks to the clock driver and the comparator, which sample nothing
# against CLK, so they get a load and no output delay.
set_load 0.010 [get_ports {PCK READY}]
set_load 0.015 [get_ports CMPCK]
set_output_delay -clock CLK -max 20 [get_ports READY]
set_output_delay -clock CLK -min 0 [get_ports READY]

# CLOCK GATE ENABLES
# OpenSTA infers no clock gating check on a gate whose output carries a generated clock.
# Every enable must settle within the half period in which its gate holds the clock.
set_max_delay $half_period -to [enable_pin ready_clk READY]
set_max_delay $half_period -to [enable_pin count_clk count_run]
set_max_delay $half_period -to [enable_pin CMPCK decide]
set_max_delay $half_period -to [enable_pin PCK pump]

# count_rstn is released just after a rising CLK edge, while the same count_run holds
# count_clk low and every ripple stage is clear, so no clock edge can meet the release.
set_false_path -hold -through [get_nets count_rstn]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
