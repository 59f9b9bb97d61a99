#!/usr/bin/env tclsh
# make sim CORNER=tt TEMP=27 VIN=3.3: the whole regulator in transient at one point.
# Arguments: corner, temperature, input voltage, then the leaf netlists.

set netlists [lassign $argv corner temp vin]
set root [file dirname [file dirname [file normalize [info script]]]]

# corners as the specification's limits file gives them
set corners {
    tt {fet tt res nom cap nom rescap res_typical__cap_typical}
    ss {fet ss res high cap high rescap res_high__cap_high}
    ff {fet ff res low cap low rescap res_low__cap_low}
}
if {![dict exists $corners $corner]} {
    puts stderr "make sim: CORNER must be one of [join [dict keys $corners] {, }], not '$corner'"
    exit 2
}
if {![string is double -strict $temp] || $temp < -40 || $temp > 125} {
    puts stderr "make sim: TEMP must be a number from -40 to 125 (degrees C), not '$temp'"
    exit 2
}
if {![string is double -strict $vin] || $vin < 3.0 || $vin > 3.6} {
    puts stderr "make sim: VIN must be a number from 3.0 to 3.6 (volts), not '$vin'"
    exit 2
}

set dir [file join $root build sim ${corner}_${temp}_${vin}]
file delete -force $dir
file mkdir $dir

# model header
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set setting [dict get $corners $corner]
set header [open [file join $dir header.spice] w]
puts $header "* $corner, $vin V, $temp C"
foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
    puts $header ".param $name=0"
}
foreach name {corner_factor process_mc_factor mismatch_factor} {
    puts $header ".param $name=1"
}
foreach file [list \
        continuous/parameters_fet_[dict get $setting fet].spice \
        continuous/parameters_res_[dict get $setting res].spice \
        continuous/parameters_cap_[dict get $setting cap].spice \
        continuous/models_global.spice continuous/models_fet.spice \
        continuous/models_bjt.spice continuous/models_diodes.spice \
        continuous/models_resistors.spice continuous/models_capacitors.spice \
        corners/$corner.spice corners/$corner/specialized_cells.spice \
        rescap/[dict get $setting rescap].spice \
        rescap/[dict get $setting rescap]__lin.spice] {
    puts $header ".include [file join $kit $file]"
}
puts $header ".temp $temp"
close $header

# leaf netlists
set netlist [open [file join $dir cells.spice] w]
foreach path $netlists {
    set in [open [file join $root $path] r]
    puts $netlist [read $in]
    close $in
}
close $netlist

array set ::env [list SIGNOFF_DIR $dir SIGNOFF_HEADER [file join $dir header.spice] \
    SIGNOFF_NETLIST [file join $dir cells.spice] SIGNOFF_CORNER $corner \
    SIGNOFF_VDD $vin SIGNOFF_TEMP $temp BENCH_TABLE 1]
cd $root
puts "GUSTR schematic at $corner, $temp C, VIN $vin V"
puts [format "%-20s %12s %-2s  %s" figure value {} taken]
if {[catch {exec tclsh [file join $root benches sim.tcl] >@ stdout 2>@ stderr}]} {
    puts stderr "make sim: the simulation failed; see [file join $dir ngspice.log]"
    exit 1
}
