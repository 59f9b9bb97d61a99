# GUSTR trim bench: code search at 27 C, 3.3 V, 1 mA, then the trimmed output
# over temperature, input and load, all in one ngspice process.

source [file join [file dirname [info script]] lib bench.tcl]
lappend auto_path [file join $bench::root tcl]
package require gustr

set dir [bench::env SIGNOFF_DIR]
set deck [file join $dir trim.sp]
bench::write_deck $deck "GUSTR trim search and sweep" $bench::dc_circuit

bench::start $deck

set rows [bench::search_codes]
set chosen [bench::choose_code $rows [file join $dir codes.csv]]

set step_max 0
for {set code 1} {$code < 32} {incr code} {
    set step [expr {abs([lindex $rows $code 1] - [lindex $rows $code-1 1])}]
    set step_max [expr {max($step_max, $step)}]
}
bench::figure vout_untrimmed [lindex $rows 16 1]
bench::figure code $chosen
bench::figure vout_trimmed [lindex $rows $chosen 1]
bench::figure step_max $step_max
bench::figure vout_code31 [lindex $rows 31 1]
bench::figure codes_spare_low $chosen
bench::figure codes_spare_high [expr {31 - $chosen}]

# trimmed output over temperature, input and load
bench::set_code $chosen
foreach temp {-40 27 125} {
    foreach vin {3.0 3.6} {
        foreach load {1e-4 2e-2} {
            bench::figure vout [bench::output temp $temp vin $vin load $load]
        }
    }
}

# box temperature coefficient at 3.3 V and 1 mA
set low Inf
set high -Inf
for {set temp -40} {$temp <= 125} {incr temp 15} {
    set vout [bench::output temp $temp vin 3.3 load 1e-3]
    set low [expr {min($low, $vout)}]
    set high [expr {max($high, $vout)}]
}
bench::figure tc_ppm [expr {($high - $low) / (1.8 * 165) * 1e6}]

foreach temp {-40 27 125} {
    bench::figure vout_2v7 [bench::output temp $temp vin 2.7 load 2e-2]
}
bench::stop
