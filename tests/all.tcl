#!/usr/bin/env tclsh
# Run every tests/*.test file and exit non-zero on any failure.

package require tcltest 2.5

set directory [file dirname [file normalize [info script]]]
if {[llength [glob -nocomplain -directory $directory *.test]] == 0} {
    puts stderr "all.tcl: no test files in $directory"
    exit 1
}

tcltest::configure -testdir $directory {*}$argv
exit [tcltest::runAllTests]
