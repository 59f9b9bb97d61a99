# Map gustr_trim_reg onto sky130_fd_sc_hd and write its SPICE netlist with the kit cells it uses.
# Runs inside Yosys: yosys -c scripts/synth_trim_reg.tcl

package require json

set top gustr_trim_reg
set source rtl/$top.sv
set out build/rtl
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set library $pdk/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $library/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set kit_spice $library/spice/sky130_fd_sc_hd.spice
set ports {VPWR VGND rst_n ld d4 d3 d2 d1 d0 q4 q3 q2 q1 q0}
set supplies {VPWR VPWR VPB VPWR VGND VGND VNB VGND}

proc fail {message} {
    puts stderr "synth_trim_reg: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

foreach path [list $source $liberty $kit_spice] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
file mkdir $out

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

# Synthesis
# abc writes its scratch files under TMPDIR.
set env(TMPDIR) /tmp
yosys read_liberty -lib $liberty
yosys read_slang -D USE_POWER_PINS $source --top $top
yosys synth -top $top -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys stat -liberty $liberty
yosys check -assert
yosys write_verilog -noattr $out/$top.v
yosys write_json $out/$top.json
set design [dict get [json::json2dict [read_text $out/$top.json]] modules]

# Kit pin order for the cells used
# Liberty's blackboxes carry no supplies and their own pin order, so each used cell
# is declared again with the pins of its kit .subckt line, supplies included.
set instances [dict get $design $top cells]
set used [dict create]
dict for {name instance} $instances {
    dict incr used [dict get $instance type]
}
set declarations {}
dict for {type count} $used {
    if {![dict exists $kit_pins $type]} {
        fail "$type is not in $kit_spice"
    }
    set liberty_ports [dict get $design $type ports]
    set pins [dict get $kit_pins $type]
    set logic_pins {}
    foreach pin $pins {
        if {![dict exists $supplies $pin]} {
            lappend logic_pins $pin
        }
    }
    if {[lsort [dict keys $liberty_ports]] ne [lsort $logic_pins]} {
        fail "$type has pins [lsort [dict keys $liberty_ports]] in Liberty and $pins in the kit's SPICE"
    }
    set body {}
    foreach pin $pins {
        if {[dict exists $supplies $pin]} {
            append body "  inout $pin;\n"
        } else {
            append body "  [dict get $liberty_ports $pin direction] $pin;\n"
        }
    }
    append declarations "(* blackbox *)\nmodule $type ([join $pins {, }]);\n$body" "endmodule\n\n"
}
write_text $out/${top}_cells.v $declarations
yosys read_verilog -overwrite $out/${top}_cells.v

# Inputs left open
dict for {name instance} $instances {
    set type [dict get $instance type]
    dict for {pin port} [dict get $design $type ports] {
        if {[dict get $port direction] eq "input" && ![dict exists $instance connections $pin]} {
            fail "$type $name has $pin open"
        }
    }
}

# Supplies
yosys cd $top
dict for {name instance} $instances {
    foreach pin [dict get $kit_pins [dict get $instance type]] {
        if {[dict exists $supplies $pin]} {
            yosys connect -port $name $pin [dict get $supplies $pin]
        }
    }
}
yosys cd ..

yosys check -assert

# write_spice leaves the top module's .subckt lines out, so the top attribute is cleared first.
yosys setattr -mod -unset top $top
yosys write_spice -big_endian -neg VGND -pos VPWR $out/$top.yosys.spice

# SPICE netlist
set text "* $top mapped onto sky130_fd_sc_hd, written by scripts/synth_trim_reg.tcl with Yosys write_spice\n\n"
set written {}
foreach line [split [read_text $out/$top.yosys.spice] \n] {
    if {[string match "\\**" $line] || $line eq ""} {
        continue
    }
    if {[regexp -nocase {^\.(subckt|ends) (.*)$} $line -> keyword rest]} {
        set line ".[string tolower $keyword] $rest"
    }
    # Bus bits lose their dot (d.4 becomes d4), as spice/gustr.spice connects them by these names.
    regsub -all {\m([dq])\.([0-4])\M} $line {\1\2} line
    append text $line \n
}
if {![regexp -line "^\\.subckt $top (.*)\$" $text -> written] || $written ne $ports} {
    fail "Yosys wrote the ports of $top as '$written', not '$ports'"
}
dict for {type count} $used {
    append text \n [dict get $kit_cells $type] \n
}
write_text $out/$top.spice $text

dict for {type count} $used {
    puts "$top: $count x $type"
}
