# gustr_ref_amp layout, drawn with the kit's device generators

# Device sizes (um)
set mirror_w 100
set mirror_l 0.5
set mirror_nf 5
set cascode_w 40
set cascode_l 1
set diode_w 10
set diode_l 1
set tail_w 100
set tail_l 0.5
set tail_nf 10
set tail_count 12
set tail_rows 4
set native_w 100
set native_l 0.9
set native_nf 10
set native_count 2
set bias_w 2
set bias_l 2
set bias_count 2
set switch_w 1
set switch_l 0.5
set res_l 120
set res_segments 6

set top gustr_ref_amp
set root [pwd]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach stale [glob -nocomplain *.mag *.ext] {
    file delete $stale
}
drc off

# Geometry helpers
proc fmt {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] \
        [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.36}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.13}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + 0.13}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.2}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + 0.2}]
}

proc via1 {x y} {
    box values [fmt [expr {$x - 0.13}]] [fmt [expr {$y - 0.13}]] \
        [fmt [expr {$x + 0.13}]] [fmt [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [fmt [expr {$x - 0.14}]] [fmt [expr {$y - 0.14}]] \
        [fmt [expr {$x + 0.14}]] [fmt [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Device cells

proc read_mag {name} {
    set layers {}
    set layer ""
    set handle [open $name.mag]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    return $layers
}

# Each device is its own cell, centred on its origin. Its strips and gate
# contacts are read back from the saved .mag so that the wiring follows the
# generator when a size changes.
proc device {name generator params} {
    load $name -silent
    box values 0 0 0 0
    set all [dict merge [sky130::${generator}_defaults] $params]
    sky130::${generator}_draw $all
    save $name
    set layers [read_mag $name]
    set strips {}
    foreach type {mvndiffc mvpdiffc} {
        if {[dict exists $layers $type]} {
            foreach r [dict get $layers $type] {
                lappend strips [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
                set strip_top [expr {[lindex $r 3] + 0.06}]
            }
        }
    }
    set gates {}
    set gate_y 0
    set gate_half 0
    foreach r [dict get $layers polycont] {
        if {[lindex $r 1] > 0} {
            lappend gates [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
            set gate_y [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]
            set gate_half [expr {([lindex $r 2] - [lindex $r 0]) / 2.0 + 0.06}]
        }
    }
    set ::geometry($name) [dict create strips [lsort -real $strips] \
        gates [lsort -real $gates] gate_y $gate_y gate_half $gate_half \
        strip_top $strip_top layers $layers]
}

proc strip {name index} {
    lindex [dict get $::geometry($name) strips] $index
}

proc gate {name index} {
    lindex [dict get $::geometry($name) gates] $index
}

proc gate_y {name} {
    dict get $::geometry($name) gate_y
}

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [fmt $x] [fmt $y]
}

# Top-side m1 bar over the gate contacts of fingers first..last at (x, y)
proc gate_bar {name x y first last} {
    set half [dict get $::geometry($name) gate_half]
    set gy [expr {$y + [gate_y $name]}]
    rect metal1 [expr {$x + [gate $name $first] - $half}] [expr {$gy - 0.115}] \
        [expr {$x + [gate $name $last] + $half}] [expr {$gy + 0.115}]
}

# Tie the top gate contact of a finger to its outer strip, for dummies
proc gate_tie {name x y finger side} {
    set half [dict get $::geometry($name) gate_half]
    set gy [expr {$y + [gate_y $name]}]
    set top [dict get $::geometry($name) strip_top]
    if {$side eq "left"} {
        set sx [expr {$x + [strip $name $finger]}]
        rect metal1 [expr {$sx - 0.115}] [expr {$y + $top - 0.1}] [expr {$sx + 0.115}] [expr {$gy + 0.115}]
        rect metal1 [expr {$sx - 0.115}] [expr {$gy - 0.115}] \
            [expr {$x + [gate $name $finger] + $half}] [expr {$gy + 0.115}]
    } else {
        set sx [expr {$x + [strip $name [expr {$finger + 1}]]}]
        rect metal1 [expr {$sx - 0.115}] [expr {$y + $top - 0.1}] [expr {$sx + 0.115}] [expr {$gy + 0.115}]
        rect metal1 [expr {$x + [gate $name $finger] - $half}] [expr {$gy - 0.115}] \
            [expr {$sx + 0.115}] [expr {$gy + 0.115}]
    }
}

set tail_fingers [expr {$tail_count * $tail_nf / $tail_rows}]
set native_fingers [expr {$native_count * $native_nf / 2}]

device tail_row sky130_fd_pr__nfet_g5v0d10v5 [list w [expr {$tail_w / $tail_nf}] \
    l $tail_l nf [expr {$tail_fingers + 2}] guard 0]
device native_row sky130_fd_pr__nfet_05v0_nvt [list w [expr {$native_w / $native_nf}] \
    l $native_l nf [expr {$native_fingers + 2}] guard 0]
device cascode sky130_fd_pr__nfet_g5v0d10v5 [list w $cascode_w l $cascode_l nf 2 guard 0]
device diode sky130_fd_pr__nfet_g5v0d10v5 [list w $diode_w l $diode_l nf 2 guard 0]
device switch_n sky130_fd_pr__nfet_g5v0d10v5 [list w $switch_w l $switch_l nf 2 guard 0]
device mirror sky130_fd_pr__pfet_g5v0d10v5 [list w [expr {$mirror_w / $mirror_nf}] \
    l $mirror_l nf [expr {2 * $mirror_nf}] guard 0]
device mirror_dummy sky130_fd_pr__pfet_g5v0d10v5 [list w [expr {$mirror_w / $mirror_nf}] \
    l $mirror_l nf 1 guard 0]
device bias sky130_fd_pr__pfet_g5v0d10v5 [list w $bias_w l $bias_l nf $bias_count guard 0]
device switch_p2 sky130_fd_pr__pfet_g5v0d10v5 [list w $switch_w l $switch_l nf 2 guard 0]
device switch_p1 sky130_fd_pr__pfet_g5v0d10v5 [list w $switch_w l $switch_l nf 1 guard 0]

load resistor -silent
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge \
    [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
    [list l [expr {double($res_l) / $res_segments}] nx $res_segments guard 0]]
save resistor
set res_pads {}
foreach r [dict get [read_mag resistor] xpolycontact] {
    lassign $r x1 y1 x2 y2
    lappend res_pads [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Guard rings: p+ taps on VSS around the NMOS, n+ taps on VIN around the PMOS
proc ring {name width height params} {
    load $name -silent
    box values 0 0 0 0
    sky130::guard_ring $width $height [dict merge $sky130::ruleset $params \
        {full_metal 1 viagb 0 viagt 0 viagl 100 viagr 100}]
    save $name
}

# Floorplan
set tail_pitch 12.0
set row_y {}
for {set row 0} {$row < $tail_rows} {incr row} {
    lappend row_y [expr {$row * $tail_pitch}]
}
set tail_half [expr {[strip tail_row end] + 0.3}]
set native_half [expr {[strip native_row end] + 0.3}]
set native_x [expr {$tail_half + 3.0 + $native_half}]
set native_y [lrange $row_y 1 2]

set tap_y [expr {[lindex $row_y end] + $tail_pitch / 2.0 + 0.6}]
set cascode_y [expr {$tap_y + $cascode_w / 2.0 + 2.0}]
set cascode_e_x -2.0
set cascode_n_x 2.0
set diode_x 8.0
set switch_n_x 12.0
set res_x 20.0
set res_y $cascode_y

set n_left [expr {-$tail_half - 1.5}]
set n_right [expr {$native_x + $native_half + 1.5}]
set n_bottom [expr {[lindex $row_y 0] - 7.0}]
set n_top [expr {$cascode_y + max($cascode_w / 2.0 + 2.0, 13.7)}]

set p_bottom [expr {$n_top + 3.8}]
set mirror_half [expr {[strip mirror end] + 0.2}]
set mirror_y [expr {$p_bottom + 12.0}]
set p_top [expr {$mirror_y + 12.0}]

# m3 trunks
set xe_x [expr {$cascode_e_x + [strip cascode 0]}]
set n2_x [expr {$cascode_e_x + [strip cascode 2]}]
set n2r_x [expr {$cascode_n_x + [strip cascode 2]}]
set vr_x [expr {$diode_x + [strip diode 0]}]
set vc2_x [expr {$diode_x + [strip diode 2]}]
set fb_x [expr {[gate tail_row 5]}]
set xn_x [expr {$native_x + [strip native_row 2] + 0.8}]
set pdb_x [expr {$switch_n_x + [strip switch_n 2]}]
set vss_drop_x [expr {$switch_n_x + [strip switch_n 1]}]
set pd_x [expr {$pdb_x + 0.81}]

set mirror_x [expr {($n2_x + $n2r_x) / 2.0}]
set dummy_offset [expr {$mirror_half + 1.25}]
set bias_x 12.0
set switch_p2_x 18.0
set switch_p1_x 24.0
set pb_x [expr {$bias_x + [gate bias 0] + 0.145}]

set p_left [expr {$mirror_x - $dummy_offset - 2.0}]
set p_right [expr {$switch_p1_x + 2.0}]

load $top -silent

# Rings and wells
ring nmos_ring [expr {$n_right - $n_left}] [expr {$n_top - $n_bottom}] \
    {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub guard_sub_surround 0}
ring pmos_ring [expr {$p_right - $p_left}] [expr {$p_top - $p_bottom}] \
    {plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell guard_sub_surround 0.33}
load $top -silent
place nmos_ring [expr {($n_left + $n_right) / 2.0}] [expr {($n_bottom + $n_top) / 2.0}]
place pmos_ring [expr {($p_left + $p_right) / 2.0}] [expr {($p_bottom + $p_top) / 2.0}]
rect nwell [expr {$p_left - 0.5}] [expr {$p_bottom - 0.5}] [expr {$p_right + 0.5}] [expr {$p_top + 0.5}]

# Tail and native arrays
set strap 0.5
foreach y $row_y {
    place tail_row 0 $y
    set last [expr {$tail_fingers + 1}]
    gate_bar tail_row 0 $y 1 $tail_fingers
    gate_tie tail_row 0 $y 0 left
    gate_tie tail_row 0 $y $last right
    hwire metal2 [expr {$y + 2.5}] [strip tail_row 2] [strip tail_row $tail_fingers] $strap
    hwire metal2 [expr {$y - 2.5}] $n_left $n_right $strap
    via1 $n_left [expr {$y - 2.5}]
    via1 $n_right [expr {$y - 2.5}]
    for {set index 0} {$index <= $last + 1} {incr index} {
        set x [strip tail_row $index]
        if {$index % 2 == 0 && $index > 0 && $index <= $tail_fingers} {
            via1 $x [expr {$y + 2.5}]
        } else {
            via1 $x [expr {$y - 2.5}]
        }
    }
    via2 $xe_x [expr {$y + 2.5}]
    stack $fb_x [expr {$y + [gate_y tail_row]}]
}
vwire metal3 $xe_x [expr {[lindex $row_y 0] + 2.5}] [expr {$cascode_y - 4.0}]
vwire metal3 $fb_x [expr {$n_bottom - 1.0}] [expr {[lindex $row_y end] + [gate_y tail_row]}]

foreach y $native_y {
    place native_row $native_x $y
    set last [expr {$native_fingers + 1}]
    gate_bar native_row $native_x $y 0 $last
    gate_tie native_row $native_x $y 0 left
    gate_tie native_row $native_x $y $last right
    hwire metal2 [expr {$y + 2.5}] [expr {$native_x + [strip native_row 2]}] \
        [expr {$native_x + [strip native_row $native_fingers]}] $strap
    for {set index 0} {$index <= $last + 1} {incr index} {
        set x [expr {$native_x + [strip native_row $index]}]
        if {$index % 2 == 0 && $index > 0 && $index <= $native_fingers} {
            via1 $x [expr {$y + 2.5}]
        } else {
            via1 $x [expr {$y - 2.5}]
        }
    }
    via2 $xn_x [expr {$y + 2.5}]
}
vwire metal3 $xn_x [expr {[lindex $native_y 0] + 2.5}] [expr {$cascode_y - 3.0}]
via2 $xn_x [expr {$cascode_y - 3.0}]
hwire metal2 [expr {$cascode_y - 3.0}] [expr {$cascode_n_x + [strip cascode 0]}] $xn_x
via1 [expr {$cascode_n_x + [strip cascode 0]}] [expr {$cascode_y - 3.0}]

# Substrate taps

# The tail array is wider than twice the latch-up distance, so taps run
# between it and the native array, under the cascodes and beside them.
proc tap {x1 y1 x2 y2} {
    rect mvpsd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set cy [expr {($y1 + $y2) / 2.0}]
        rect mvpsc [expr {$x1 + 0.12}] [expr {$cy - 0.085}] [expr {$x2 - 0.12}] [expr {$cy + 0.085}]
        rect li [expr {$x1 + 0.04}] [expr {$cy - 0.085}] [expr {$x2 - 0.04}] [expr {$cy + 0.085}]
    } else {
        set cx [expr {($x1 + $x2) / 2.0}]
        rect mvpsc [expr {$cx - 0.085}] [expr {$y1 + 0.12}] [expr {$cx + 0.085}] [expr {$y2 - 0.12}]
        rect li [expr {$cx - 0.085}] [expr {$y1 + 0.04}] [expr {$cx + 0.085}] [expr {$y2 - 0.04}]
    }
}
set tap_x [expr {$tail_half + 1.5}]
tap [expr {$n_left + 0.6}] [expr {$tap_y - 0.205}] [expr {$res_x - 3.0}] [expr {$tap_y + 0.205}]
tap [expr {$tap_x - 0.205}] [expr {$n_bottom + 0.8}] [expr {$tap_x + 0.205}] [expr {$tap_y + 0.205}]
rect mvpsd $n_left [expr {$tap_y - 0.205}] [expr {$n_left + 0.8}] [expr {$tap_y + 0.205}]
rect li $n_left [expr {$tap_y - 0.085}] [expr {$n_left + 0.8}] [expr {$tap_y + 0.085}]

# Cascodes and bias diodes

# The lower finger of each pair takes VC on its top contact and the upper
# finger VC2 on its bottom contact, so the two gate lines never cross.
set cy $cascode_y
set column_x [expr {($cascode_n_x + [strip cascode 2] + $diode_x + [strip diode 0]) / 2.0}]
tap [expr {$column_x - 0.205}] [expr {$tap_y - 0.205}] [expr {$column_x + 0.205}] \
    [expr {$cy + $cascode_w / 2.0}]
place cascode $cascode_e_x $cy
place cascode $cascode_n_x $cy
place diode $diode_x $cy
set vc_y [expr {$cy + [gate_y cascode]}]
set vc2_y [expr {$cy - [gate_y cascode]}]
foreach x [list $cascode_e_x $cascode_n_x] {
    via1 [expr {$x + [gate cascode 0]}] $vc_y
    via1 [expr {$x + [gate cascode 1]}] $vc2_y
}
hwire metal2 $vc_y [expr {$cascode_e_x + [gate cascode 0]}] [expr {$diode_x + [strip diode 1]}]
hwire metal2 $vc2_y [expr {$cascode_e_x + [gate cascode 1]}] $vc2_x

stack $xe_x [expr {$cy - 4.0}]
stack $n2_x [expr {$cy + 2.0}]
stack $n2r_x [expr {$cy + 2.0}]
stack $vr_x [expr {$cy + 3.0}]
stack $vc2_x [expr {$cy - 4.0}]
via2 $vc2_x $vc2_y

# VC: diode drain and gate, cascode gates and the power-down pull-down
set vc_strip [expr {$diode_x + [strip diode 1]}]
set diode_gate_y [expr {$cy + [gate_y diode]}]
stack $vc_strip $cy
vwire metal3 $vc_strip $cy $vc_y
via2 $vc_strip $vc_y
via1 [expr {$diode_x + [gate diode 0]}] $diode_gate_y
hwire metal2 $diode_gate_y [expr {$diode_x + [gate diode 0]}] $vc_strip
via2 $vc_strip $diode_gate_y
hwire metal2 $cy $vc_strip [expr {$switch_n_x + [strip switch_n 0]}]

# VC2: diode gate on its bottom contact
set diode_gate2_y [expr {$cy - [gate_y diode]}]
via1 [expr {$diode_x + [gate diode 1]}] $diode_gate2_y
hwire metal2 $diode_gate2_y [expr {$diode_x + [gate diode 1]}] $vc2_x
via2 $vc2_x $diode_gate2_y

# Power-down pull-down pair
place switch_n $switch_n_x $cy
via1 [expr {$switch_n_x + [strip switch_n 0]}] $cy
stack $vss_drop_x $cy
vwire metal3 $vss_drop_x $cy [expr {[lindex $row_y end] - 2.5}]
via2 $vss_drop_x [expr {[lindex $row_y end] - 2.5}]
stack $pdb_x $cy
set pd_y [expr {$cy + [gate_y switch_n]}]
gate_bar switch_n $switch_n_x $cy 0 1
rect metal1 [expr {$switch_n_x + [gate switch_n 1]}] [expr {$pd_y - 0.115}] \
    [expr {$pd_x + 0.15}] [expr {$pd_y + 0.115}]
stack $pd_x $pd_y

# Bias resistor, segments in series
place resistor $res_x $res_y
set segment_pads {}
foreach pad $res_pads {
    dict lappend segment_pads [format %.3f [lindex $pad 0]] $pad
}
set columns [lsort -real [dict keys $segment_pads]]
for {set index 0} {$index < [llength $columns] - 1} {incr index} {
    set here [lsort -real -index 1 [dict get $segment_pads [lindex $columns $index]]]
    set next [lsort -real -index 1 [dict get $segment_pads [lindex $columns [expr {$index + 1}]]]]
    set which [expr {$index % 2 == 0 ? 0 : 1}]
    lassign [lindex $here $which] x1 py
    set x2 [lindex [lindex $next $which] 0]
    rect metal1 [expr {$res_x + $x1 - 0.125}] [expr {$res_y + $py - 0.9}] \
        [expr {$res_x + $x2 + 0.125}] [expr {$res_y + $py + 0.9}]
}
set first [lindex [lsort -real -index 1 [dict get $segment_pads [lindex $columns 0]]] 1]
set last [lindex [lsort -real -index 1 [dict get $segment_pads [lindex $columns end]]] 1]
set res_top [expr {$res_y + [lindex $first 1]}]
via1 [expr {$res_x + [lindex $first 0]}] $res_top
via1 [expr {$res_x + [lindex $last 0]}] $res_top
vwire metal3 $vr_x [expr {$cy + 3.0}] $res_top
via2 $vr_x $res_top
hwire metal2 $res_top $vr_x [expr {$res_x + [lindex $first 0]}]
hwire metal2 $res_top [expr {$res_x + [lindex $last 0]}] $n_right
via1 $n_right $res_top

# Mirror, interdigitated with a dummy at each end

# Drains sit on the even strips and alternate between M1 and M2, sources on
# the odd strips. A finger belongs to the device that owns its drain.
set my $mirror_y
place mirror $mirror_x $my
place mirror_dummy [expr {$mirror_x - $dummy_offset}] $my
place mirror_dummy [expr {$mirror_x + $dummy_offset}] $my
gate_tie mirror_dummy [expr {$mirror_x - $dummy_offset}] $my 0 left
gate_tie mirror_dummy [expr {$mirror_x + $dummy_offset}] $my 0 right
set mirror_fingers [expr {2 * $mirror_nf}]
set a_gates {}
set b_gates {}
for {set finger 0} {$finger < $mirror_fingers} {incr finger} {
    set drain [expr {2 * (($finger + 1) / 2)}]
    if {($drain / 2) % 2 == 0} {
        lappend a_gates $finger
    } else {
        lappend b_gates $finger
    }
}
set gy [gate_y mirror]
foreach finger $a_gates {
    gate_bar mirror $mirror_x $my $finger $finger
    via1 [expr {$mirror_x + [gate mirror $finger]}] [expr {$my + $gy}]
}
foreach finger $b_gates {
    gate_bar mirror $mirror_x [expr {$my - 2 * $gy}] $finger $finger
    via1 [expr {$mirror_x + [gate mirror $finger]}] [expr {$my - $gy}]
}
hwire metal2 [expr {$my + $gy}] [expr {$mirror_x + [gate mirror [lindex $a_gates 0]]}] \
    [expr {$mirror_x + [gate mirror [lindex $a_gates end]]}]
hwire metal2 [expr {$my - $gy}] [expr {$mirror_x + [gate mirror [lindex $b_gates 0]]}] \
    [expr {$mirror_x + [gate mirror [lindex $b_gates end]]}]
via2 $n2_x [expr {$my + $gy}]
via2 $n2r_x [expr {$my - $gy}]

set a_y [expr {$my + 5.0}]
set b_y [expr {$my + 2.0}]
set vin_y [list [expr {$my - 5.0}] [expr {$my - 8.0}]]
hwire metal2 $a_y [expr {$mirror_x + [strip mirror 0]}] [expr {$mirror_x + [strip mirror [expr {$mirror_fingers - 2}]]}] $strap
hwire metal2 $b_y [expr {$mirror_x + [strip mirror 2]}] [expr {$mirror_x + [strip mirror $mirror_fingers]}] $strap
for {set index 0} {$index <= $mirror_fingers} {incr index} {
    set x [expr {$mirror_x + [strip mirror $index]}]
    if {$index % 2 == 1} {
        foreach y $vin_y {
            via1 $x $y
        }
    } elseif {($index / 2) % 2 == 0} {
        via1 $x $a_y
    } else {
        via1 $x $b_y
    }
}
via2 $n2_x $a_y
via2 $n2r_x $b_y
foreach side {-1 1} {
    foreach index {0 1} {
        set x [expr {$mirror_x + $side * $dummy_offset + [strip mirror_dummy $index]}]
        foreach y $vin_y {
            via1 $x $y
        }
    }
}
foreach y $vin_y {
    hwire metal2 $y $p_left $p_right $strap
    via1 $p_left $y
    via1 $p_right $y
}

# VC2 bias branch (M7)
place bias $bias_x $my
via1 [expr {$bias_x + [strip bias 1]}] [expr {$my + 0.5}]
hwire metal2 [expr {$my + 0.5}] $vc2_x [expr {$bias_x + [strip bias 1]}]
via2 $vc2_x [expr {$my + 0.5}]
vwire metal3 $vc2_x $vc2_y [expr {$my + 0.5}]
foreach index {0 2} {
    set x [expr {$bias_x + [strip bias $index]}]
    via1 $x [expr {$my - 0.5}]
    vwire metal2 $x [expr {$my - 0.5}] [lindex $vin_y 0] 0.26
}
gate_bar bias $bias_x $my 0 [expr {$bias_count - 1}]
stack $pb_x [expr {$my + [gate_y bias]}]
vwire metal3 $pb_x [expr {$my + [gate_y bias]}] [expr {$p_top + 1.0}]

# Power-down switches (M10, M12, M13)
place switch_p2 $switch_p2_x $my
place switch_p1 $switch_p1_x $my
set x [expr {$switch_p2_x + [strip switch_p2 1]}]
via1 $x [expr {$my - 0.2}]
vwire metal2 $x [expr {$my - 0.2}] [lindex $vin_y 0] 0.26
set x [expr {$switch_p1_x + [strip switch_p1 0]}]
via1 $x [expr {$my - 0.2}]
vwire metal2 $x [expr {$my - 0.2}] [lindex $vin_y 0] 0.26

# N2 and N2R to the switches
set n2_side [expr {$switch_p2_x + [strip switch_p2 0]}]
set n2r_side [expr {$switch_p2_x + [strip switch_p2 2]}]
stack $n2_side $my
stack $n2r_side $my
vwire metal3 $n2_side $my [expr {$my + 7.5}]
vwire metal3 $n2r_side $my [expr {$my + 6.5}]
via2 $n2_side [expr {$my + 7.5}]
via2 $n2r_side [expr {$my + 6.5}]
hwire metal2 [expr {$my + 7.5}] $n2_x $n2_side
hwire metal2 [expr {$my + 6.5}] $n2r_x $n2r_side
via2 $n2_x [expr {$my + 7.5}]
via2 $n2r_x [expr {$my + 6.5}]
vwire metal3 $n2_x [expr {$cy + 2.0}] [expr {$p_top + 1.0}]
vwire metal3 $n2r_x [expr {$cy + 2.0}] [expr {$p_top + 1.0}]

# PDB: pull-down drain, M10 drain and the switch gates
set pdb_y [expr {$my - 6.5}]
vwire metal3 $pdb_x $cy $pdb_y
via2 $pdb_x $pdb_y
set pdb_gate_x [expr {$switch_p2_x + ([gate switch_p2 0] + [gate switch_p2 1]) / 2.0}]
set pdb_drain_x [expr {$switch_p1_x + [strip switch_p1 1]}]
hwire metal2 $pdb_y $pdb_x $pdb_drain_x
gate_bar switch_p2 $switch_p2_x $my 0 1
stack $pdb_gate_x [expr {$my + [gate_y switch_p2]}]
vwire metal3 $pdb_gate_x [expr {$my + [gate_y switch_p2]}] $pdb_y
via2 $pdb_gate_x $pdb_y
stack $pdb_drain_x $my
vwire metal3 $pdb_drain_x $my $pdb_y
via2 $pdb_drain_x $pdb_y

# PD to M10
set pd_turn [expr {$my + 3.5}]
vwire metal3 $pd_x $pd_y [expr {$p_top + 1.0}]
via2 $pd_x $pd_turn
set pd_gate_x [expr {$switch_p1_x + [gate switch_p1 0]}]
hwire metal2 $pd_turn $pd_x $pd_gate_x
vwire metal2 $pd_gate_x [expr {$my + [gate_y switch_p1]}] $pd_turn 0.26
via1 $pd_gate_x [expr {$my + [gate_y switch_p1]}]

# Ports
proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    label $name c $layer
    port make
}
port_label VIN metal1 $p_left $my
port_label VSS metal1 $n_left [lindex $row_y 1]
port_label FB metal3 $fb_x [expr {$n_bottom - 1.0}]
port_label N2 metal3 $n2_x [expr {$p_top + 1.0}]
port_label N2R metal3 $n2r_x [expr {$p_top + 1.0}]
port_label PD metal3 $pd_x [expr {$p_top + 1.0}]
port_label PB metal3 $pb_x [expr {$p_top + 1.0}]

# Save and check
select top cell
save $top
gds write $top.gds
set bbox [box values]
set area [expr {([lindex $bbox 2] - [lindex $bbox 0]) * ([lindex $bbox 3] - [lindex $bbox 1]) * 0.005 * 0.005}]
puts [format "area_um2 = %.1f" $area]

drc style drc(full)
drc on
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    set errors [expr {$errors + [llength $boxes]}]
    puts "DRC: $why ([llength $boxes])"
    foreach b [lrange $boxes 0 4] {
        puts "    [lmap v $b {format %.3f [expr {$v * 0.005}]}]"
    }
}
puts "drc_errors = $errors"
if {$errors > 0} {
    exit 1
}
quit -noprompt
