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
test trim-3.14 {output in millivolts} -body {
    gustr::trim_csv [case millivolts.csv]
} -returnCodes error -match glob -result {*millivolts.csv line 2 (0,1720.2): vout (1720.2) lies outside the plausible 1.0 to 2.5 V*}
test trim-3.15 {negative output} -body {
    gustr::trim_csv [case negative_vout.csv]
} -returnCodes error -match glob -result {*negative_vout.csv line 7 (5,-1.7452): vout (-1.7452) lies outside*}
test trim-3.16 {half the output, as from a probe on the divider tap} -body {
    gustr::trim [linear 0.8601 0.0025]
} -returnCodes error -match glob -result {row 1 (0 0.8601): vout (0.8601) lies outside*}
test trim-3.17 {an implausible output carries its own error code} -body {
    catch {gustr::trim_csv [case millivolts.csv]} message options
    dict get $options -errorcode
} -result {GUSTR TRIM VALUE 1720.2}
test trim-3.18 {one code at the input rail} -body {
    gustr::trim [lreplace [linear 1.7202 0.005] 31 31 {31 3.3}]
} -returnCodes error -match glob -result {row 32 (31 3.3): vout (3.3) lies outside*}

# Parts that no code trims
# Each best code misses 1.800 V by 23.1 mV, inside twice the 15 mV window, and a part 0.2 mV
# inside the window on the same side passes.
proc range_error {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list $message [dict get $options -errorcode]]
    }
    return "no error, code $message"
}
test trim-4.1 {best code above the window} {
    range_error {gustr::trim_csv [case miss_high.csv]}
} {{no code trims this part within 1.785 to 1.815 V: best code 0 gives 1.8231 V} {GUSTR TRIM RANGE 0 1.8231}}
test trim-4.2 {best code below the window} {
    range_error {gustr::trim_csv [case miss_low.csv]}
} {{no code trims this part within 1.785 to 1.815 V: best code 31 gives 1.7769 V} {GUSTR TRIM RANGE 31 1.7769}}
test trim-4.3 {just inside the window at the top} {
    gustr::trim [linear 1.8148 0.005]
} 0
test trim-4.4 {just inside the window at the bottom} {
    gustr::trim [linear 1.6302 0.005]
} 31
test trim-4.5 {falling curve, best code above the window} {
    range_error {gustr::trim [linear 1.9781 -0.005]}
} {{no code trims this part within 1.785 to 1.815 V: best code 31 gives 1.8231 V} {GUSTR TRIM RANGE 31 1.8231}}
test trim-4.6 {window follows the target} {
    range_error {gustr::trim [linear 1.7731 0.005] 1.750}
} {{no code trims this part within 1.735 to 1.765 V: best code 0 gives 1.7731 V} {GUSTR TRIM RANGE 0 1.7731}}

# make trim
set script [file join [file dirname $here] scripts trim.tcl]
test trim-5.1 {make trim prints the chosen code} {
    exec tclsh $script [case rising_5mv.csv]
} 16
test trim-5.2 {make trim fails a part that no code trims} {
    list [catch {exec tclsh $script [case miss_high.csv]} message options] $message \
        [lrange [dict get $options -errorcode] 0 0] [lindex [dict get $options -errorcode] 2]
} {1 {trim: no code trims this part within 1.785 to 1.815 V: best code 0 gives 1.8231 V} CHILDSTATUS 1}

cleanupTests
