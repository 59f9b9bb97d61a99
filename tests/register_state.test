# Tests of scripts/register_state.tcl

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts register_state.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gustr_register_state_test_[pid]]
file mkdir $scratch

# The cases hold only the register. The kit cells it instantiates are appended from
# the PDK, as the mapped netlist carries them, so that none is copied into the project.
set kit_spice [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

proc case {name} {
    set source [file join $::here cases $name]
    if {![file exists $source]} {
        return $source
    }
    set channel [open $source]
    set text [read $channel]
    close $channel
    set channel [open $::kit_spice]
    set kit [read $channel]
    close $channel
    set cells [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__[a-z0-9_]+} $text]]
    foreach cell $cells {
        set start [string first "\n.subckt $cell " $kit]
        set end [string first "\n.ends" $kit [expr {$start + 1}]]
        if {$start < 0 || $end < 0} {
            error "no .subckt $cell in $::kit_spice"
        }
        append text [string range $kit $start [expr {$end + 5}]] \n
    }
    set netlist [file join $::scratch $name]
    set channel [open $netlist w]
    puts -nonewline $channel $text
    close $channel
    return $netlist
}

# exec fails on the generator's stderr and exit status, so a refusal comes back as an error.
proc generate {args} {
    return [exec [info nameofexecutable] $::script {*}$args]
}

# Mapped netlists
test register_state-1.1 {both cell types, bits out of order, both levels of each} {
    generate [case register_mixed.spice] 10 xtop.xtrim
} {* demo_reg held at code 10 (1010) under xtop.xtrim, written by scripts/register_state.tcl
.ic v(xtop.xtrim.x7.a_1283_21#)=0 v(xtop.xtrim.x7.a_543_47#)=0
.ic v(xtop.xtrim.xb2.a_1032_413#)=0 v(xtop.xtrim.xb2.a_652_21#)=0
.ic v(xtop.xtrim.x1.a_1182_261#)=0 v(xtop.xtrim.x1.a_476_47#)=0
.ic v(xtop.xtrim.xa0.a_1108_47#)=0 v(xtop.xtrim.xa0.a_761_289#)=0}
test register_state-1.2 {the complementary code holds the other node of every latch} {
    generate [case register_mixed.spice] 5 xtop.xtrim
} {* demo_reg held at code 5 (0101) under xtop.xtrim, written by scripts/register_state.tcl
.ic v(xtop.xtrim.x7.a_1108_47#)=0 v(xtop.xtrim.x7.a_761_289#)=0
.ic v(xtop.xtrim.xb2.a_1182_261#)=0 v(xtop.xtrim.xb2.a_476_47#)=0
.ic v(xtop.xtrim.x1.a_1032_413#)=0 v(xtop.xtrim.x1.a_652_21#)=0
.ic v(xtop.xtrim.xa0.a_1283_21#)=0 v(xtop.xtrim.xa0.a_543_47#)=0}
test register_state-1.3 {output file} -body {
    set output [file join $scratch register_state.spice]
    generate [case register_mixed.spice] 10 xtop.xtrim $output
    string trimright [viewFile $output]
} -result [generate [case register_mixed.spice] 10 xtop.xtrim]

# Refusals
test register_state-2.1 {a register without flip-flops} -body {
    generate [case register_no_flip_flop.spice] 1 xdut.xreg
} -returnCodes error -match glob -result {register_state: demo_reg in *register_no_flip_flop.spice has no flip-flop}
test register_state-2.2 {a flip-flop of a cell that is not listed} -body {
    generate [case register_unknown_flip_flop.spice] 1 xdut.xreg
} -returnCodes error -match glob -result {register_state: X1 is a sky130_fd_sc_hd__dfxtp_1, a flip-flop whose storage nodes are not known}
test register_state-2.3 {a missing netlist} -body {
    generate [case no_such_register.spice] 16 xdut.xreg
} -returnCodes error -match glob -result {register_state: cannot read *no_such_register.spice}
test register_state-2.4 {a code wider than the register} -body {
    generate [case register_mixed.spice] 16 xdut.xreg
} -returnCodes error -result {register_state: code 16 does not fit in 4 bits}
test register_state-2.5 {a code that is not a whole number} -body {
    generate [case register_mixed.spice] 1.5 xdut.xreg
} -returnCodes error -result {register_state: code '1.5' is not a whole number}
test register_state-2.6 {a failed run leaves no output file} -body {
    set output [file join $scratch register_state_failed.spice]
    catch {generate [case register_no_flip_flop.spice] 1 xdut.xreg $output}
    file exists $output
} -result 0

file delete -force $scratch
cleanupTests
