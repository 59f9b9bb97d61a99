# Worst slack at each corner on the routed, extracted design, and the checks
# behind it, for benches/flow.tcl. Runs at the end of the flow's final report.

set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set paths [file join $::env(REPORTS_DIR) 6_corner_paths.rpt]
file delete $report $paths

proc worst_slack {corner delay} {
    set found [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack]
    if {[llength $found] == 0} {
        error "no $delay paths at corner $corner"
    }
    set path [lindex $found 0]
    return [list [sta::format_time [$path slack] 4] [get_full_name [$path pin]] [$path check_role]]
}

# Endpoints left without a check would pass unseen.
with_output_to_variable unconstrained {
    check_setup -unconstrained_endpoints -verbose
}

set channel [open $report w]
foreach corner $::env(CORNERS) {
    lassign [worst_slack $corner max] slack pin role
    puts $channel "$corner setup_slack_ns $slack $pin $role"
    lassign [worst_slack $corner min] slack pin role
    puts $channel "$corner hold_slack_ns $slack $pin $role"
}
puts $channel "unconstrained_endpoints [regexp -all -line {^\s+\S} $unconstrained]"
close $channel

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        report_checks -corner $corner -path_delay $delay -group_path_count 5 \
            -format full_clock_expanded -fields {slew cap input net fanout} >> $paths
    }
}
