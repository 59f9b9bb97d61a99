#!/usr/bin/env tclsh
# Print the trim code chosen from a code,vout file.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require gustr

if {$argc < 1 || $argc > 2} {
    puts stderr "usage: trim.tcl codes.csv ?target_volts?"
    exit 2
}
if {[catch {gustr::trim_csv {*}$argv} result]} {
    puts stderr "trim: $result"
    exit 1
}
puts $result
