#!/usr/bin/env tclsh
# Write the .ic lines that hold every flip-flop of the mapped trim register at one code.

# Storage nodes of each kit flip-flop
# Each latch is given as the node that follows Q and the node that follows its inverse. We read
# them from the kit's SPICE and checked them in a one-cell run with reset or set asserted.
set storage {
    sky130_fd_sc_hd__dfrtp_1 {
        pin Q
        slave {a_1108_47# a_1283_21#}
        master {a_761_289# a_543_47#}
    }
    sky130_fd_sc_hd__dfstp_1 {
        pin Q
        slave {a_1032_413# a_1182_261#}
        master {a_652_21# a_476_47#}
    }
}

proc fail {message} {
    puts stderr "register_state: $message"
    exit 1
}

if {$argc < 3 || $argc > 4} {
    puts stderr "usage: register_state.tcl netlist code instance_path ?output?"
    exit 2
}
lassign $argv netlist code path output

if {![string is digit -strict $code]} {
    fail "code '$code' is not a whole number"
}
set code [scan $code %d]
if {![regexp {^[A-Za-z][A-Za-z0-9_]*(\.[A-Za-z][A-Za-z0-9_]*)*$} $path]} {
    fail "'$path' is not an instance path such as xdut.xreg"
}
if {[catch {open $netlist r} channel]} {
    fail "cannot read $netlist"
}
set text [read $channel]
close $channel

# Subcircuits, with + lines joined
set cell_pins [dict create]
set cell_bodies [dict create]
set cell {}
foreach line [split [regsub -all {\n\+} $text " "] \n] {
    set line [string trim $line]
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> cell pins]} {
        dict set cell_pins $cell [regexp -all -inline {\S+} $pins]
        dict set cell_bodies $cell {}
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set cell {}
    } elseif {$cell ne {} && $line ne {} && [string index $line 0] ne "*"} {
        dict lappend cell_bodies $cell $line
    }
}

# The register is the one subcircuit that is not a kit cell.
set registers {}
foreach name [dict keys $cell_pins] {
    if {![string match -nocase sky130_* $name]} {
        lappend registers $name
    }
}
if {[llength $registers] != 1} {
    fail "$netlist holds [llength $registers] subcircuits besides kit cells ([join $registers {, }]), not one register"
}
set register [lindex $registers 0]

# Flip-flops and their q bits
# The sequential kit cells are told by name (df, edf, sdf, dlr, dlx, dlclk), which leaves
# out the delay cells (dlygate, dlymetal).
set flops [dict create]
foreach line [dict get $cell_bodies $register] {
    if {![regexp -nocase {^x} $line]} {
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    set instance [lindex $fields 0]
    set nets [lrange $fields 1 end-1]
    set type [lindex $fields end]
    if {![dict exists $storage $type]} {
        if {[regexp -nocase {__(s|e|se)?(df|dl[rx]|dlclk)} $type]} {
            fail "$instance is a $type, a flip-flop whose storage nodes are not known"
        }
        continue
    }
    if {![dict exists $cell_pins $type]} {
        fail "$netlist has no .subckt for $type"
    }
    set pins [dict get $cell_pins $type]
    set body [regexp -all -inline {\S+} [join [dict get $cell_bodies $type]]]
    foreach node [concat [dict get $storage $type slave] [dict get $storage $type master]] {
        if {[lsearch -exact $body $node] < 0} {
            fail "$type in $netlist has no node $node"
        }
    }
    if {[llength $nets] != [llength $pins]} {
        fail "$instance has [llength $nets] connections and $type has [llength $pins] pins"
    }
    set index [lsearch -exact $pins [dict get $storage $type pin]]
    if {$index < 0} {
        fail "$type in $netlist has no pin [dict get $storage $type pin]"
    }
    set q [lindex $nets $index]
    if {![regexp -nocase {^q([0-9]+)$} $q -> bit]} {
        fail "$instance drives $q, which is not a q bit of $register"
    }
    set bit [scan $bit %d]
    if {[dict exists $flops $bit]} {
        fail "[dict get $flops $bit instance] and $instance both drive q$bit"
    }
    dict set flops $bit [dict create instance $instance type $type]
}

set width [dict size $flops]
if {$width == 0} {
    fail "$register in $netlist has no flip-flop"
}
for {set bit 0} {$bit < $width} {incr bit} {
    if {![dict exists $flops $bit]} {
        fail "$register has $width flip-flops but none drives q$bit"
    }
}
if {$code >= (1 << $width)} {
    fail "code $code does not fit in $width bits"
}

# .ic lines
# Both latches of each flip-flop take the wanted bit, so the state is the same whatever the clock.
# Only the low node of each latch is held: a node held at 1.8 V fights its pull-up whenever VOUT
# is elsewhere, and at tt the operating point then started 0.2 mV away from its settled output.
set binary [format %0*b $width $code]
set lines [list "* $register held at code $code ($binary) under $path, written by scripts/register_state.tcl"]
for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
    set flop [dict get $flops $bit]
    set prefix [string tolower "$path.[dict get $flop instance]"]
    set low [expr {($code >> $bit) & 1}]
    set holds {}
    foreach latch {slave master} {
        set node [lindex [dict get $storage [dict get $flop type] $latch] $low]
        lappend holds "v($prefix.$node)=0"
    }
    lappend lines ".ic [join $holds { }]"
}
set result [join $lines \n]\n

if {$output eq {}} {
    puts -nonewline $result
} elseif {[catch {
    set channel [open $output w]
    puts -nonewline $channel $result
    close $channel
} message]} {
    fail "cannot write $output: $message"
}
