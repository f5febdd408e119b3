# Routed sar_logic at one corner

foreach name {FINAL_ODB LIBERTY RC_RULES SDC REPORT_DIR CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "corner_sta: $name is not set"
    }
}
set reports $::env(REPORT_DIR)
set corner $::env(CORNER)

# Load the layout with this corner's Liberty alone
read_db $::env(FINAL_ODB)
read_liberty $::env(LIBERTY)

# Extract with this corner's rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RC_RULES)
write_spef $reports/$corner.spef
read_spef $reports/$corner.spef

# Constrain as in the flow, with the tree built
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Find the worst check of each kind
proc worst_check {min_max} {
    set worst {}
    set latches 0
    foreach path_end [find_timing_paths -path_delay $min_max -group_path_count 100000 \
                          -endpoint_path_count 1 -sort_by_slack] {
        if {[$path_end is_unconstrained]} {
            continue
        }
        set slack [$path_end slack]

        # A latch that borrows is met with zero slack, and the time it
        # borrows is charged to the path that leaves it.
        if {$min_max eq "max" && [$path_end is_latch_check] && $slack >= 0} {
            incr latches
            continue
        }
        if {![llength $worst] || $slack < [lindex $worst 0]} {
            set worst [list $slack [get_full_name [$path_end pin]]]
        }
    }
    if {![llength $worst]} {
        error "corner_sta: no constrained $min_max check at $::corner"
    }
    return [list {*}$worst $latches]
}

# Write the paths
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 > $reports/${corner}_max.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 > $reports/${corner}_min.rpt
check_setup -verbose > $reports/${corner}_check_setup.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/${corner}_electrical.rpt

# Write the summary
lassign [worst_check max] setup setup_pin latches
lassign [worst_check min] hold hold_pin
set summary [open $reports/${corner}_slack.rpt w]
puts $summary "corner $corner"
puts $summary "setup slack [sta::format_time $setup 4] ns at $setup_pin"
puts $summary "hold slack [sta::format_time $hold 4] ns at $hold_pin"
puts $summary "latch checks $latches"
puts $summary "worst slack max [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $summary "worst slack min [sta::format_time [sta::worst_slack_cmd min] 4]"
puts $summary "max slew violations [sta::max_slew_violation_count]"
puts $summary "max capacitance violations [sta::max_capacitance_violation_count]"
puts $summary "max fanout violations [sta::max_fanout_violation_count]"
close $summary
puts "corner_sta: wrote $reports/${corner}_slack.rpt"
