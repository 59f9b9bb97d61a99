# Table of a model bench run: trimmed output against temperature, transistors and model.
# With -save, a tt run also becomes the committed default parameters and code table.
#   tclsh scripts/model_table.tcl ?-save? RUN_FOLDER

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "make model: $message"
    exit 1
}

set save [expr {[lindex $argv 0] eq "-save"}]
if {$save} {
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 1} {
    fail "usage: tclsh scripts/model_table.tcl ?-save? RUN_FOLDER"
}
set run [lindex $argv 0]
if {![file isdirectory $run]} {
    fail "no run folder $run, the model bench did not run"
}
set path [file join $run vout_temp.csv]
if {![file exists $path]} {
    fail "$path is missing, the model bench did not finish (see [file join $run command.log])"
}

# Rows
set in [open $path r]
set lines [split [string trim [read $in]] \n]
close $in
if {[lindex $lines 0] ne "temp,vout_transistors,vout_icarus,vout_verilator"} {
    fail "$path: unexpected header '[lindex $lines 0]'"
}
set rows {}
foreach line [lrange $lines 1 end] {
    set fields [split [string trim $line] ,]
    if {[llength $fields] != 4} {
        fail "$path: expected four values in '$line'"
    }
    foreach field $fields {
        if {![string is double -strict $field]} {
            fail "$path: no number in '$line'"
        }
    }
    lappend rows $fields
}
if {[llength $rows] == 0} {
    fail "$path holds no rows"
}

# Table
puts [format "%8s  %12s  %12s  %12s  %9s" "temp C" "transistors" "Icarus" "Verilator" "error mV"]
set worst 0.0
foreach row $rows {
    lassign $row temp transistors icarus verilator
    set error [expr {max(abs($icarus - $transistors), abs($verilator - $transistors))}]
    set worst [expr {max($worst, $error)}]
    puts [format "%8g  %12.6f  %12.6f  %12.6f  %9.3f" $temp $transistors $icarus $verilator [expr {$error * 1e3}]]
}
puts [format "largest error %.3f mV (model_agreement allows 5 mV)" [expr {$worst * 1e3}]]

# Committed defaults from a tt run
if {$save} {
    set params [file join $run gustr_model_params.svh]
    set codes [file join $run codes.csv]
    foreach file [list $params $codes] {
        if {![file exists $file]} {
            fail "$file is missing"
        }
    }
    set in [open $params r]
    set first [gets $in]
    close $in
    if {![string match "// Generated at tt *" $first]} {
        fail "-save takes a tt run, and $params begins '$first'"
    }
    file copy -force $params [file join $root model gustr_model_tt.svh]
    file copy -force $codes [file join $root tests cases vout_codes_tt.csv]
    puts "saved model/gustr_model_tt.svh and tests/cases/vout_codes_tt.csv"
}
