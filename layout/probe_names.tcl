# Schematic names for the probed fingers of the extracted gustr_ref_amp

# Benches read the operating points of these devices by their schematic names.
# Each is found by its model and by the nets on its drain, gate and source
# (* for any net), and the first finger found takes the name. A finger drawn
# the other way round is turned first, so that its drain is the schematic's.
set probes {
    XM1   sky130_fd_pr__pfet_g5v0d10v5 N2 N2 VIN
    XM3B  sky130_fd_pr__nfet_g5v0d10v5 N2 *  *
    XM5_0 sky130_fd_pr__nfet_g5v0d10v5 *  FB VSS
}

proc matches {pattern net} {
    expr {$pattern eq "*" || $pattern eq $net}
}

proc turned {fields} {
    lassign $fields name drain gate source bulk model
    set swap {ad as as ad pd ps ps pd nrd nrs nrs nrd}
    set parameters {}
    foreach parameter [lrange $fields 6 end] {
        lassign [split $parameter =] key value
        if {[dict exists $swap $key]} {
            set key [dict get $swap $key]
        }
        lappend parameters $key=$value
    }
    return [list $name $source $gate $drain $bulk $model {*}$parameters]
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh layout/probe_names.tcl EXTRACTED.spice NAMED.spice"
    exit 2
}
lassign $argv source_path target_path

set handle [open $source_path]
set lines [split [read -nonewline $handle] \n]
close $handle

foreach {probe model drain gate source} $probes {
    set found -1
    foreach direction {as_drawn turned} {
        set index 0
        foreach line $lines {
            set fields [regexp -all -inline {\S+} $line]
            if {[string match {[Xx]*} $line] && [lindex $fields 5] eq $model} {
                if {$direction eq "turned"} {
                    set fields [turned $fields]
                }
                lassign $fields name d g s
                if {[matches $drain $d] && [matches $gate $g] && [matches $source $s]} {
                    set found $index
                    break
                }
            }
            incr index
        }
        if {$found >= 0} {
            break
        }
    }
    if {$found < 0} {
        puts stderr "probe_names: no $model with drain $drain, gate $gate and source $source for $probe"
        exit 1
    }
    lset lines $found [join [lreplace $fields 0 0 $probe]]
}

set handle [open $target_path w]
puts $handle [join $lines \n]
close $handle
