# Tests of the probe names given to the extracted gustr_ref_amp

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] layout probe_names.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gustr_probe_test_[pid]]
file mkdir $scratch

proc name_probes {devices} {
    set source [file join $::scratch extracted.spice]
    set target [file join $::scratch named.spice]
    set out [open $source w]
    puts $out ".subckt gustr_ref_amp VIN VSS FB N2 N2R PD PB"
    puts $out [join $devices \n]
    puts $out "C0 N2 VSS 1.5f\n.ends"
    close $out
    file delete $target
    exec tclsh $::script $source $target
    set in [open $target]
    set lines [split [read -nonewline $in] \n]
    close $in
    return [lsearch -all -inline -regexp $lines {^(X|C)}]
}

set mirror_finger "X7 N2 N2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=5.8 ps=40.58 w=20 l=0.5"
set mirror_turned "X8 VIN N2 N2 VIN sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=2.9 ps=20.29 w=20 l=0.5"
set cascode "X3 N2 vc2 ye VSS sky130_fd_pr__nfet_g5v0d10v5 ad=11.6 pd=80.58 as=5.8 ps=40.29 w=40 l=1"
set tail_turned "X1 VSS FB xe VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.0 pd=9.0 as=1.45 ps=10.29 w=10 l=0.5"
set tail_finger "X2 xe FB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5"
set dummy "X4 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5"

# Naming
test probe-1.1 {a finger drawn the schematic's way keeps its nets and sizes} {
    name_probes [list $dummy $tail_turned $tail_finger $cascode $mirror_turned $mirror_finger]
} [list $dummy $tail_turned \
    "XM5_0 xe FB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5" \
    "XM3B N2 vc2 ye VSS sky130_fd_pr__nfet_g5v0d10v5 ad=11.6 pd=80.58 as=5.8 ps=40.29 w=40 l=1" \
    $mirror_turned \
    "XM1 N2 N2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=5.8 ps=40.58 w=20 l=0.5" \
    "C0 N2 VSS 1.5f"]
test probe-1.2 {a finger drawn the other way round is turned with its areas} {
    name_probes [list $tail_turned $cascode $mirror_turned]
} [list \
    "XM5_0 xe FB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 as=1.0 ps=9.0 ad=1.45 pd=10.29 w=10 l=0.5" \
    "XM3B N2 vc2 ye VSS sky130_fd_pr__nfet_g5v0d10v5 ad=11.6 pd=80.58 as=5.8 ps=40.29 w=40 l=1" \
    "XM1 N2 N2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 as=5.8 ps=40.58 ad=2.9 pd=20.29 w=20 l=0.5" \
    "C0 N2 VSS 1.5f"]

# Missing devices
test probe-2.1 {a layout without the enhancement array fails} -body {
    name_probes [list $dummy $cascode $mirror_finger]
} -returnCodes error -match glob -result {*no sky130_fd_pr__nfet_g5v0d10v5 with drain \*, gate FB and source VSS for XM5_0*}
test probe-2.2 {a mirror finger that is not a diode is not taken} -body {
    name_probes [list $tail_finger $cascode \
        "X9 N2 N2R VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.5"]
} -returnCodes error -match glob -result {*for XM1*}

file delete -force $scratch
cleanupTests
