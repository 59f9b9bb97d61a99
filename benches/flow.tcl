# Trim register through the OpenROAD flow (make flow), with figures from the routed design

package require json

source [file join [file dirname [info script]] lib bench.tcl]

set dir [bench::folder flow_bench]
set work [file join $dir flow]
set log [file join $dir flow.log]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A stale run would be read as this one, so the flow always starts from scratch.
file delete -force $work
file mkdir $work
cd $bench::root
if {[catch {exec make flow FLOW_WORK=$work >& $log} message]} {
    fail "make flow failed ($message), see $log"
}

set reports [file join $work reports sky130hd gustr_trim_reg base]
set logs [file join $work logs sky130hd gustr_trim_reg base]

# Slack at each corner, from flow/corner_report.tcl
set slack [dict create]
foreach line [split [read_text [file join $reports 6_corner_slack.rpt]] \n] {
    if {[regexp {^(slow|fast) (setup|hold)_slack_ns (\S+)} $line -> corner check value]} {
        if {![string is double -strict $value]} {
            fail "unparsed slack line: $line"
        }
        dict set slack $check $corner $value
    } elseif {[regexp {^unconstrained_endpoints (\d+)$} $line -> count]} {
        set unconstrained $count
    } elseif {[string trim $line] ne ""} {
        fail "unparsed line in 6_corner_slack.rpt: $line"
    }
}
if {![info exists unconstrained]} {
    fail "6_corner_slack.rpt has no count of unconstrained endpoints"
}
if {$unconstrained > 0} {
    fail "$unconstrained endpoints are unconstrained, see 6_corner_slack.rpt"
}
foreach check {setup hold} {
    foreach corner {slow fast} {
        if {![dict exists $slack $check $corner]} {
            fail "6_corner_slack.rpt has no $check slack at the $corner corner"
        }
    }
}

# Routing
# Detailed routing's DRC count and the nets that break the antenna rule after it,
# both from the route step's metrics.
set metrics [json::json2dict [read_text [file join $logs 5_2_route.json]]]
set violations 0
foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
    if {![dict exists $metrics $key] || ![string is integer -strict [dict get $metrics $key]]} {
        fail "5_2_route.json has no $key"
    }
    incr violations [dict get $metrics $key]
}

foreach check {setup hold} {
    foreach corner {slow fast} {
        bench::figure ${check}_slack_${corner}_ns [dict get $slack $check $corner]
    }
    bench::figure ${check}_slack_ns [tcl::mathfunc::min {*}[dict values [dict get $slack $check]]]
}
bench::figure drc_violations [dict get $metrics detailedroute__route__drc_errors]
bench::figure antenna_nets [dict get $metrics detailedroute__antenna__violating__nets]
bench::figure violations $violations
