# Tests of gustr::trim

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require gustr

proc case {name} {
    return [file join $::here cases $name]
}

proc linear {offset step} {
    set rows {}
    for {set code 0} {$code < 32} {incr code} {
        lappend rows [list $code [expr {$offset + $step * $code}]]
    }
    return $rows
}

# Linear curves
# Each answer sits 0.1 to 0.2 mV from the target, so a neighbouring code, a swapped slope
# or a doubled step gives another code.
test trim-1.1 {rising curve, 5 mV steps} {
    gustr::trim_csv [case rising_5mv.csv]
} 16
test trim-1.2 {same curve with a higher offset} {
    gustr::trim_csv [case rising_5mv_high.csv]
} 3
test trim-1.3 {falling curve} {
    gustr::trim_csv [case falling_5mv.csv]
} 20
test trim-1.4 {rising curve, 2.5 mV steps} {
    gustr::trim_csv [case rising_2mv5.csv]
} 24
test trim-1.5 {rows in random order} {
    gustr::trim_csv [case rising_5mv_shuffled.csv]
} 16
test trim-1.6 {other target} {
    gustr::trim_csv [case rising_5mv.csv] 1.75
} 6
test trim-1.7 {rows from a list} {
    gustr::trim [linear 1.7202 0.005]
} 16
test trim-1.8 {list in reverse order} {
    gustr::trim [lreverse [linear 1.9001 -0.005]]
} 20

# Ties
# Codes 10 and 11 give 1.797 and 1.803 V, which differ from 1.800 V by the same amount up to rounding.
test trim-2.1 {tie on a rising curve} {
    gustr::trim_csv [case tie_rising.csv]
} 10
test trim-2.2 {tie on a rising curve, rows reversed} {
    gustr::trim_csv [case tie_rising_reversed.csv]
} 10
test trim-2.3 {tie on a falling curve} {
    gustr::trim_csv [case tie_falling.csv]
} 10
test trim-2.4 {tie on a falling curve, rows reversed} {
    gustr::trim_csv [case tie_falling_reversed.csv]
} 10
test trim-2.5 {tie from a list in both orders} {
    set rows [linear 1.737 0.006]
    list [gustr::trim $rows] [gustr::trim [lreverse $rows]]
} {10 10}
test trim-2.6 {a step closer than the tie wins} {
    gustr::trim [lreplace [linear 1.737 0.006] 11 11 {11 1.8029}]
} 11

# Rejected input
test trim-3.1 {missing code} -body {
    gustr::trim_csv [case missing_code.csv]
} -returnCodes error -result {code 7 is missing, every code from 0 to 31 must be given}
test trim-3.2 {duplicated code} -body {
    gustr::trim_csv [case duplicate_code.csv]
} -returnCodes error -match glob -result {*duplicate_code.csv line 10 (7,1.7555): code 7 is also given at *line 9 (7,1.7552)}
test trim-3.3 {three fields} -body {
    gustr::trim_csv [case three_fields.csv]
} -returnCodes error -match glob -result {*line 7 (5,1.7452,x): expected two values*}
test trim-3.4 {vout not a number} -body {
    gustr::trim_csv [case text_vout.csv]
} -returnCodes error -match glob -result {*line 7 (5,abc): vout (abc) is not a number}
test trim-3.5 {empty vout} -body {
    gustr::trim_csv [case empty_vout.csv]
} -returnCodes error -match glob -result {*line 7 (5,): empty value}
test trim-3.6 {code out of range} -body {
    gustr::trim_csv [case code_32.csv]
} -returnCodes error -match glob -result {*line 33 (32,1.8752): code must be an integer from 0 to 31}
test trim-3.7 {fractional code} -body {
    gustr::trim_csv [case fractional_code.csv]
} -returnCodes error -match glob -result {*line 7 (5.5,1.7452): code must be an integer*}
test trim-3.8 {blank line} -body {
    gustr::trim_csv [case blank_line.csv]
} -returnCodes error -match glob -result {*line 7 (): expected two values*}
test trim-3.9 {wrong header} -body {
    gustr::trim_csv [case bad_header.csv]
} -returnCodes error -match glob -result {*line 1 (code,volts): header must be code,vout}
test trim-3.10 {missing file} -body {
    gustr::trim_csv [case nofile.csv]
} -returnCodes error -match glob -result {couldn't open*}
test trim-3.11 {negative code in a list} -body {
    gustr::trim [lreplace [linear 1.7202 0.005] 4 4 {-4 1.7402}]
} -returnCodes error -result {row 5 (-4 1.7402): code must be an integer from 0 to 31}
test trim-3.12 {nan in a list} -body {
    gustr::trim [lreplace [linear 1.7202 0.005] 4 4 {4 nan}]
} -returnCodes error -result {row 5 (4 nan): vout (nan) is not a number}
test trim-3.13 {target not a number} -body {
    gustr::trim [linear 1.7202 0.005] volts
} -returnCodes error -result {target (volts) is not a number}

cleanupTests
