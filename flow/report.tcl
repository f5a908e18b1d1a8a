# ONE CORNER
read_liberty $::env(VBB_LIB)
read_db $::env(VBB_RESULTS)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(VBB_SDC)
read_spef $::env(VBB_RESULTS)/6_final.spef

# WORST SLACKS
# A latch that borrows reports zero slack at D by definition, and its margin is timed on the
# path from its output, so only a negative latch check counts.
proc worst_slack {min_max} {
    set worst ""
    foreach end [find_timing_paths -path_delay $min_max -group_path_count 1000 -endpoint_path_count 1] {
        set slack [sta::time_sta_ui [$end slack]]
        if {$min_max eq "max" && [$end is_latch_check] && $slack >= 0} {
            continue
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        error "no constrained $min_max paths"
    }
    return $worst
}

set setup [worst_slack max]
set hold [worst_slack min]

# REPORT
set out [open $::env(VBB_REPORT) w]
puts $out "setup_slack_ns [format %.3f $setup]"
puts $out "hold_slack_ns [format %.3f $hold]"
close $out

report_clock_properties
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
