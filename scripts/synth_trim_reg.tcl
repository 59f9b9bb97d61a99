#!/usr/bin/env tclsh
# Map gustr_trim_reg onto sky130_fd_sc_hd and write its SPICE netlist with the kit cells it uses.

package require Tcl 8.6
package require json

set top gustr_trim_reg
set source rtl/$top.sv
set out build/rtl
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set library $pdk/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $library/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set kit_spice $library/spice/sky130_fd_sc_hd.spice
set ports {VPWR VGND rst_n ld d4 d3 d2 d1 d0 q4 q3 q2 q1 q0}

foreach path [list $source $liberty $kit_spice] {
    if {![file readable $path]} {
        puts stderr "synth_trim_reg: cannot read $path"
        exit 1
    }
}
file mkdir $out

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Synthesis
# abc writes its scratch files under TMPDIR.
set env(TMPDIR) /tmp
set script [join [list \
    "read_liberty -lib $liberty" \
    "read_slang $source --top $top" \
    "synth -top $top -flatten" \
    "dfflibmap -liberty $liberty" \
    "abc -liberty $liberty" \
    "opt_clean -purge" \
    "stat -liberty $liberty" \
    "check -assert" \
    "write_verilog -noattr $out/$top.v" \
    "write_json $out/$top.json"] "; "]
if {[catch {exec yosys -q -l $out/$top.yosys.log -p $script 2>@ stderr} message]} {
    puts stderr "synth_trim_reg: yosys failed, see $out/$top.yosys.log\n$message"
    exit 1
}
set design [dict get [json::json2dict [read_text $out/$top.json]] modules $top]

# Net names by bit
# Bus bits are named without brackets (d[4] becomes d4) to match the macro's SPICE ports.
set nets [dict create]
dict for {name port} [dict get $design ports] {
    set bits [dict get $port bits]
    if {[llength $bits] == 1} {
        dict set nets [lindex $bits 0] $name
    } else {
        set index 0
        foreach bit $bits {
            dict set nets $bit $name$index
            incr index
        }
    }
}

# Port check
set named [list VPWR VGND]
foreach bit [dict keys $nets] {
    lappend named [dict get $nets $bit]
}
if {[lsort $named] ne [lsort $ports]} {
    puts stderr "synth_trim_reg: ports [lsort $named] do not match $ports"
    exit 1
}

# Internal nets
dict for {name net} [dict get $design netnames] {
    foreach bit [dict get $net bits] {
        if {![dict exists $nets $bit]} {
            dict set nets $bit [regsub -all {[^A-Za-z0-9_]} $name _]_$bit
        }
    }
}

# Kit cell definitions
# A few of the kit's .subckt lines go on over + lines, so pins are gathered up to the first device.
set kit_cells [dict create]
set kit_pins [dict create]
set cell {}
foreach line [split [read_text $kit_spice] \n] {
    if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $line -> cell pins]} {
        set block $line
        set in_header 1
        continue
    }
    if {$cell eq {}} {
        continue
    }
    append block \n$line
    if {$in_header && [string index $line 0] eq "+"} {
        append pins " [string range $line 1 end]"
    } else {
        set in_header 0
    }
    if {[string match .ends* $line]} {
        dict set kit_cells $cell $block
        dict set kit_pins $cell $pins
        set cell {}
    }
}

# Instances
# The kit's pin order differs from cell to cell, so every X line follows the cell's own .subckt line.
set supplies {VGND VGND VNB VGND VPB VPWR VPWR VPWR}
set lines {}
set used {}
foreach name [lsort -dictionary [dict keys [dict get $design cells]]] {
    set cell [dict get $design cells $name]
    set type [dict get $cell type]
    if {![dict exists $kit_pins $type]} {
        puts stderr "synth_trim_reg: $type is not in $kit_spice"
        exit 1
    }
    set connections [dict get $cell connections]
    set instance X[llength $lines]
    set line $instance
    foreach pin [dict get $kit_pins $type] {
        if {[dict exists $supplies $pin]} {
            append line " [dict get $supplies $pin]"
        } elseif {[dict exists $connections $pin]} {
            set bit [lindex [dict get $connections $pin] 0]
            if {![dict exists $nets $bit]} {
                puts stderr "synth_trim_reg: $type pin $pin is tied to constant $bit"
                exit 1
            }
            append line " [dict get $nets $bit]"
        } elseif {$pin eq "Q_N"} {
            append line " ${instance}_$pin"
        } else {
            puts stderr "synth_trim_reg: $type pin $pin is not connected"
            exit 1
        }
    }
    lappend lines "$line $type"
    dict incr used $type
}

# SPICE netlist
set channel [open $out/$top.spice w]
puts $channel "* $top mapped onto sky130_fd_sc_hd, written by scripts/synth_trim_reg.tcl"
puts $channel "\n.subckt $top $ports"
puts $channel [join $lines \n]
puts $channel ".ends $top"
dict for {type count} $used {
    puts $channel "\n[dict get $kit_cells $type]"
}
close $channel

dict for {type count} $used {
    puts "$top: $count x $type"
}
