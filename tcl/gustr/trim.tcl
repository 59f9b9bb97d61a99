# Trim code selection for GUSTR

package require Tcl 8.6
package require csv

namespace eval gustr {
    namespace export trim trim_csv read_csv

    # Outputs outside this range are a wrong unit (1800 for mV) or a bad measurement.
    variable plausible {1.0 2.5}
}

# Pick the code whose output is closest to target.
# rows is a list of {code vout}, one for each of the codes 0 to 31 in any order.
# A part that no code brings within tolerance of target fails with the error code
# {GUSTR TRIM RANGE code vout}, which carries the closest code and its output.
# An output outside the plausible range fails with {GUSTR TRIM VALUE vout}.
proc gustr::trim {rows {target 1.800} {tolerance 0.015}} {
    set records {}
    set number 0
    foreach row $rows {
        incr number
        lappend records [list "row $number" $row $row]
    }
    return [Choose $records $target $tolerance]
}

proc gustr::trim_csv {path {target 1.800} {tolerance 0.015}} {
    return [Choose [read_csv $path] $target $tolerance]
}

# Read a code,vout file into records of {where text fields}.
# where names the file and line, for error messages.
proc gustr::read_csv {path} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \r\n] \n]
    close $channel

    set header [string trim [lindex $lines 0]]
    if {$header ne "code,vout"} {
        error "$path line 1 ($header): header must be code,vout"
    }

    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        lappend records [list "$path line $number" $line [csv::split $line]]
    }
    return $records
}

proc gustr::Choose {records target tolerance} {
    variable plausible
    if {![IsNumber $target]} {
        error "target ($target) is not a number"
    }
    if {![IsNumber $tolerance] || $tolerance <= 0} {
        error "tolerance ($tolerance) must be a positive number"
    }
    lassign $plausible lowest highest

    # Check rows
    set vouts [dict create]
    set places [dict create]
    foreach record $records {
        lassign $record where text fields
        set place "$where ($text)"
        if {[llength $fields] != 2} {
            error "$place: expected two values, code and vout"
        }
        lassign [lmap field $fields {string trim $field}] code vout
        if {$code eq "" || $vout eq ""} {
            error "$place: empty value"
        }
        if {![regexp {^[0-9]+$} $code] || [scan $code %d] > 31} {
            error "$place: code must be an integer from 0 to 31"
        }
        if {![IsNumber $vout]} {
            error "$place: vout ($vout) is not a number"
        }
        if {$vout < $lowest || $vout > $highest} {
            throw [list GUSTR TRIM VALUE $vout] \
                "$place: vout ($vout) lies outside the plausible $lowest to $highest V (values are in volts)"
        }
        set code [scan $code %d]
        if {[dict exists $places $code]} {
            error "$place: code $code is also given at [dict get $places $code]"
        }
        dict set places $code $place
        dict set vouts $code $vout
    }
    for {set code 0} {$code < 32} {incr code} {
        if {![dict exists $vouts $code]} {
            error "code $code is missing, every code from 0 to 31 must be given"
        }
    }

    # Closest code
    # Codes are scanned upwards and must beat the best by more than 1e-12 V, so a tie such as
    # 1.797 V against 1.803 V goes to the lower code whatever the rounding and the row order.
    set best 0
    set best_distance [expr {abs([dict get $vouts 0] - $target)}]
    for {set code 1} {$code < 32} {incr code} {
        set distance [expr {abs([dict get $vouts $code] - $target)}]
        if {$distance < $best_distance - 1e-12} {
            set best $code
            set best_distance $distance
        }
    }

    # Window
    if {$best_distance > $tolerance + 1e-12} {
        set vout [dict get $vouts $best]
        throw [list GUSTR TRIM RANGE $best $vout] [format \
            "no code trims this part within %.3f to %.3f V: best code %d gives %.4f V" \
            [expr {$target - $tolerance}] [expr {$target + $tolerance}] $best $vout]
    }
    return $best
}

# Plain decimal numbers only, so that nan, inf and hexadecimal are refused.
proc gustr::IsNumber {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

package provide gustr 1.0
