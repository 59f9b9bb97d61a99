# Tests of the command benches' shared procedures

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require gustr
source [file join [file dirname $here] benches lib bench.tcl]

proc linear {offset step} {
    set rows {}
    for {set code 0} {$code < 32} {incr code} {
        lappend rows [list $code [expr {$offset + $step * $code}]]
    }
    return $rows
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gustr_bench_test_[pid]]
file mkdir $scratch

# Code choice
test bench-1.1 {code from a curve that trims} {
    bench::choose_code [linear 1.7202 0.005] [file join $scratch codes.csv]
} 16
test bench-1.2 {a part that no code trims keeps its closest code} -body {
    bench::choose_code [linear 1.6219 0.005] [file join $scratch codes.csv]
} -result 31 -output "note: no code trims this part within 1.785 to 1.815 V: best code 31 gives 1.7769 V\n"
test bench-1.3 {a garbled search still fails} -body {
    bench::choose_code [lreplace [linear 1.7202 0.005] 9 9 {9 -1.7652}] [file join $scratch codes.csv]
} -returnCodes error -match glob -result {*codes.csv line 11 (9,-1.765200): vout (-1.765200) lies outside*}

# Settling time, on ngspice with a known waveform
# The ramp starts at 1 us. A 4% band or a band about -final would give another time.
proc settle {points finals} {
    set deck [file join $::scratch settle.sp]
    set out [open $deck w]
    puts $out "* settling time test\nvout vout 0 pwl($points)\nrload vout 0 1k\n.end"
    close $out
    bench::start $deck
    bench::command "tran 100n 200u"
    set times [lmap final $finals {bench::settle_time $final 1e-6}]
    bench::stop
    return [lmap time $times {
        if {$time eq ""} {
            string cat none
        } else {
            format %.2f [expr {$time * 1e6}]
        }
    }]
}
test bench-2.1 {settling from below} {
    settle {0 0 1u 0 11u 1.7 51u 1.8 200u 1.8} 1.8
} 35.60
test bench-2.2 {settling after an overshoot} {
    settle {0 0 1u 0 11u 1.95 61u 1.95 101u 1.8 200u 1.8} 1.8
} 90.40
test bench-2.3 {no settling time to an output outside 1.728 to 1.872 V} {
    settle {0 0 1u 0 11u 1.7 51u 1.8 200u 1.8} {1.7279 1.8721 1.7281}
} {none none 35.06}

file delete -force $scratch
cleanupTests
