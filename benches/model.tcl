# GUSTR real-number model: block runs at the corner, the model's parameters from
# them, the model in Icarus and Verilator, and its trimmed output against the
# transistors'. Fits and comparisons go to model.log in the run folder.

source [file join [file dirname [info script]] lib bench.tcl]
lappend auto_path [file join $bench::root tcl]
package require gustr
package require math::linearalgebra

set dir [bench::env SIGNOFF_DIR]
set corner [bench::env SIGNOFF_CORNER]
set vdd [bench::env SIGNOFF_VDD]
set temp [bench::env SIGNOFF_TEMP]
set began [clock milliseconds]

set model_log [open [file join $dir model.log] w]
proc note {text} {
    puts $::model_log $text
    flush $::model_log
}

# Fit bases, shared by the fits here and the equations of model/gustr_model.sv
set k_over_q 8.617333262e-5
set gap 1.12
proc leakage {t} {
    return [expr {exp($::gap / $::k_over_q * (1.0 / 398.15 - 1.0 / ($t + 273.15)))}]
}
proc feedback_basis {t} {
    set dt [expr {$t - 27.0}]
    return [list 1.0 [expr {$::k_over_q * ($t + 273.15)}] \
        [expr {$dt ** 2}] [expr {$dt ** 3}] [expr {$dt ** 4}] [expr {$dt ** 5}] [leakage $t]]
}
proc divider_basis {t} {
    set dt [expr {$t - 27.0}]
    return [list 1.0 $dt [expr {$dt ** 2}] [leakage $t]]
}

# Least squares over rows of {t value}: coefficients and the largest residual
proc fit {basis rows} {
    set matrix {}
    set values {}
    foreach row $rows {
        lassign $row t value
        lappend matrix [$basis $t]
        lappend values $value
    }
    set coefficients [math::linearalgebra::leastSquaresSVD $matrix $values]
    set worst 0.0
    foreach row $rows {
        lassign $row t value
        set worst [expr {max($worst, abs([evaluate $basis $coefficients $t] - $value))}]
    }
    return [list $coefficients $worst]
}

proc evaluate {basis coefficients t} {
    set sum 0.0
    foreach term [$basis $t] coefficient $coefficients {
        set sum [expr {$sum + $term * $coefficient}]
    }
    return $sum
}

# Notes that the shared procedures print go to stderr, since stdout carries figures only.
namespace eval to_stderr {
    proc initialize {handle mode} { return {initialize finalize write} }
    proc finalize {handle} {}
    proc write {handle buffer} {
        puts -nonewline stderr $buffer
        return {}
    }
    namespace export *
    namespace ensemble create
}
proc quietly {script} {
    chan push stdout to_stderr
    try {
        return [uplevel 1 $script]
    } finally {
        chan pop stdout
    }
}

# An operating point that fails falls back on a transient one without an error.
proc checked {text} {
    if {[string match "*Transient op*" $text]} {
        error "ngspice fell back on a transient operating point: [string trim $text]"
    }
    return $text
}

# DC temperature sweep in the running ngspice, as rows of {temp value ...}
proc sweep {folder name range vectors} {
    checked [bench::command "dc temp $range\nwrdata $name.txt [join $vectors]"]
    set in [open [file join $folder $name.txt] r]
    set lines [split [string trim [read $in]] \n]
    close $in
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $vectors] + 1} {
            error "$name.txt: unexpected line '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$name.txt: no number in '$line'"
            }
        }
        lappend rows $fields
    }
    lassign $range from to step
    if {[llength $rows] != int(round(($to - $from) / $step)) + 1} {
        error "$name.txt holds [llength $rows] points of the sweep $range"
    }
    return $rows
}

proc plausible {what value low high} {
    if {![string is double -strict $value] || $value < $low || $value > $high} {
        error "$what is $value, outside $low to $high"
    }
    return $value
}

# Divider alone
# VOUT is driven, the code comes through the kit buffers from VOUT, READY is high
# and HOLD low as in regulation.
set folder [file join $dir divider]
file mkdir $folder
bench::write_deck [file join $folder divider.sp] "GUSTR divider alone, ratio against temperature" {
vdrive drive 0 1.8
rdrive drive vout 0.1
eready ready_src 0 vout 0 1
rready ready_src ready 1k
vhold hold_src 0 0
rhold hold_src hold 1k
xdiv vout fbd 0 t0 t1 t2 t3 t4 fb hold ready gustr_divider
xcode vout 0 t0 t1 t2 t3 t4 code_drive code=16
}
bench::start [file join $folder divider.sp]
bench::command "set wr_singlescale\nset wr_vecnames"
set divider_worst 0.0
for {set code 0} {$code < 32} {incr code} {
    bench::set_code $code
    set rows {}
    foreach row [sweep $folder code$code {-40 125 5} {v(fbd) v(vout)}] {
        lassign $row t fbd drive
        lappend rows [list $t [plausible "FBD/VOUT at code $code, $t C" [expr {$fbd / $drive}] 0.1 0.5]]
    }
    lassign [fit divider_basis $rows] divider($code) worst
    set divider_worst [expr {max($divider_worst, $worst / [lindex $divider($code) 0])}]
    note "divider code $code: [lindex $divider($code) 0] ratio, tc1 [lindex $divider($code) 1], tc2 [lindex $divider($code) 2], leakage [lindex $divider($code) 3], residual $worst"
}
bench::stop
note "divider runs done at [expr {([clock milliseconds] - $began) / 1000.0}] s"

# Core at DC
# The search trims at 27 C, 3.3 V, 1 mA whatever the corner's own temperature.
# Source stepping alone finds each operating point about five times faster than
# gmin stepping first, as ngspice does by default, and the two agreed within
# 0.13 mV at the output at tt and ss. The default is the fallback.
proc core_runs {folder options} {
    global search code_transistors trimmed feedback line line_heavy rout_light rout_heavy heavy
    bench::start [file join $folder core.sp]
    bench::command "set wr_singlescale\nset wr_vecnames\n$options"

    set search [bench::search_codes]
    foreach row $search {
        plausible "VOUT at code [lindex $row 0]" [lindex $row 1] 1.0 2.5
    }
    set code_transistors [quietly {bench::choose_code $search [file join $::dir codes.csv]}]

    bench::set_code $code_transistors
    set trimmed {}
    foreach row [sweep $folder trimmed {-40 125 15} {v(vout)}] {
        lassign $row t vout
        lappend trimmed [list $t [plausible "trimmed VOUT at $t C" $vout 1.0 2.5]]
    }

    # The reference holds FB, and the tap FBD sits above it by the leakage at FB
    # through R_f (tens of microvolts at 125 C), so the fit takes FBD.
    bench::set_code 16
    set feedback {}
    foreach row [sweep $folder feedback {-40 125 15} {v(xcore.fbd) v(xcore.fb) v(vout)}] {
        lassign $row t fbd fb vout
        lappend feedback [list $t [plausible "FBD at $t C" $fbd 0.3 0.7]]
        note "core code 16, $t C: FBD $fbd, FB $fb, VOUT $vout"
    }

    foreach {name t} {cold -40 room 27 hot 125} {
        foreach {vin load} {3.3 1e-3 3.0 1e-3 3.6 1e-3 3.3 1e-4 3.3 2e-2 3.0 2e-2 3.6 2e-2} {
            set level($vin,$load) [plausible "VOUT at $t C, $vin V, $load A" \
                [bench::output temp $t vin $vin load $load] 1.0 2.5]
        }
        set line($name) [expr {($level(3.6,1e-3) - $level(3.0,1e-3)) / 0.6}]
        set line_heavy($name) [expr {($level(3.6,2e-2) - $level(3.0,2e-2)) / 0.6}]
        set rout_light($name) [expr {($level(3.3,1e-4) - $level(3.3,1e-3)) / 0.9e-3}]
        set rout_heavy($name) [expr {($level(3.3,1e-3) - $level(3.3,2e-2)) / 19e-3}]
        set heavy($name) $level(3.3,2e-2)
        note "core code 16, $t C: line $line($name) and $line_heavy($name) V/V at 1 and 20 mA,\
            output resistance $rout_light($name) and $rout_heavy($name) ohm below and above 1 mA"
    }
    bench::stop
}

set folder [file join $dir core]
file mkdir $folder
bench::write_deck [file join $folder core.sp] "GUSTR core at DC: search, trimmed output, FB, line and load" \
    $bench::dc_circuit
try {
    core_runs $folder "option gminsteps=0"
} on error {message} {
    note "core runs with source stepping alone failed, again with the default: $message"
    catch {bench::stop}
    core_runs $folder {}
}
note "core runs done at [expr {([clock milliseconds] - $began) / 1000.0}] s"
lassign [fit feedback_basis $feedback] feedback_fit feedback_worst

# Core in transient with the output capacitor and its parasitics, code 16 on the pins
proc core_deck {path title supply enable load} {
    bench::write_deck $path $title "
vsup sup 0 $supply
rsup sup vin 0.1
ven en_src 0 $enable
ren en_src en 1k
$load
cout vout cesr 1u
resr cesr cesl 10m
lesl cesl 0 1n
xcore vin 0 vout en ready t0 t1 t2 t3 t4 gustr_core
xcode vout 0 t0 t1 t2 t3 t4 code_drive code=16
"
}

# Start-up from EN at the corner's supply and temperature, reset code on the pins
set folder [file join $dir start]
file mkdir $folder
core_deck [file join $folder start.sp] "GUSTR core start-up from EN" \
    $vdd "pwl(0 0 1u 0 1.1u $vdd)" "rload vout 0 1.8k"
bench::start [file join $folder start.sp]
bench::command "option temp=$temp
save v(vout) v(ready)
stop when v(ready) > 0.9
tran 50n 600u 0 100n"
if {[bench::measure "max v(ready)"] <= 0.9} {
    error "READY stayed low for 600 us after EN rose"
}
set ready_at [bench::measure "when v(ready)=0.9 rise=1"]
set ramp_from [bench::measure "when v(vout)=0.2 rise=1"]
set ramp_to [bench::measure "find v(vout) at=$ready_at"]
bench::stop
set t_ready [expr {$ready_at - 1e-6}]
set ramp_rate [expr {($ramp_to - 0.2) / ($ready_at - $ramp_from)}]
set t_dead [expr {$ramp_from - 1e-6 - 0.2 / $ramp_rate}]
plausible "READY delay" $t_ready 1e-6 600e-6
plausible "start-up ramp" $ramp_rate 100.0 1e6
note "start-up run done at [expr {([clock milliseconds] - $began) / 1000.0}] s"
note "start-up: READY $t_ready s after EN with VOUT at $ramp_to V, ramp $ramp_rate V/s from $t_dead s"

# Brown-out: VIN falls slowly to 1 V and comes back, 20 mA of load at 1.8 V
set folder [file join $dir brownout]
file mkdir $folder
core_deck [file join $folder brownout.sp] "GUSTR core brown-out" \
    "pwl(0 $vdd 10u $vdd 410u 1.0 430u 1.0 830u $vdd 900u $vdd)" $vdd "rload vout 0 90"
bench::start [file join $folder brownout.sp]
bench::command "option temp=$temp
save v(vout) v(vin) v(ready)
tran 100n 900u 0 200n"
set fall_at [bench::measure "when v(ready)=0.9 fall=1"]
set vin_ready_fall [bench::measure "find v(vin) at=$fall_at"]
set rise_at [bench::measure "when v(ready)=0.9 rise=1"]
set vin_ready_rise [bench::measure "find v(vin) at=$rise_at"]
bench::stop
if {$fall_at >= 430e-6 || $rise_at <= 430e-6} {
    error "brown-out run: READY fell at $fall_at s and rose at $rise_at s, out of order"
}
note "brown-out run done at [expr {([clock milliseconds] - $began) / 1000.0}] s"
note "brown-out: READY fell at VIN $vin_ready_fall V and rose at $vin_ready_rise V"

# Dropout at -40, 27 and 125 C: VIN ramps down at 20 mA until VOUT has fallen
# 50 mV below its level at 3.3 V. The ramp is slow enough that the capacitor
# takes only a quarter of the load.
foreach {name t} {cold -40 room 27 hot 125} {
    set folder [file join $dir dropout_$name]
    file mkdir $folder
    core_deck [file join $folder dropout.sp] "GUSTR core dropout at $t C" \
        "pwl(0 3.3 5u 3.3 305u 1.8)" 3.3 "iload vout 0 20m"
    bench::start [file join $folder dropout.sp]
    set level [expr {$heavy($name) - 0.05}]
    bench::command "option temp=$t
save v(vout) v(vin) i(vsup)
stop when v(vout) < $level
tran 100n 305u 0 200n"
    plausible "VOUT at 3.3 V, 20 mA and $t C in the dropout run" [bench::measure "find v(vout) at=1u"] \
        [expr {$level + 0.04}] 2.5
    set drop_at [bench::measure "when v(vout)=$level fall=1"]
    set drop_vin [bench::measure "find v(vin) at=$drop_at"]
    bench::command "let iin = -i(vsup)"
    set drop_current [bench::measure "find iin at=$drop_at"]
    bench::stop
    set dropout($name) [plausible "dropout resistance at $t C" \
        [expr {($drop_vin - $level) / $drop_current}] 1.0 1000.0]
    note "dropout at $t C: VOUT $level V at VIN $drop_vin V and $drop_current A, $dropout($name) ohm"
}
note "dropout runs done at [expr {([clock milliseconds] - $began) / 1000.0}] s"

# Model parameters
proc real_param {out name value comment} {
    puts $out [format "localparam real %s = %.12e;  // %s" $name $value $comment]
}
proc code_table {out name column comment} {
    puts $out "\n// $comment"
    puts $out "function automatic real ${name}(input logic \[4:0\] code);"
    puts $out "  case (code)"
    for {set code 0} {$code < 32} {incr code} {
        puts $out [format "    5'd%d: return %.12e;" $code [lindex $::divider_terms($code) $column]]
    }
    puts $out "    default: return 0.0;"
    puts $out "  endcase"
    puts $out "endfunction"
}

# The fit's terms as the model writes them, tc1 and tc2 relative to the 27 C ratio
for {set code 0} {$code < 32} {incr code} {
    lassign $divider($code) ratio linear quadratic leakage
    set divider_terms($code) [list $ratio [expr {$linear / $ratio}] [expr {$quadratic / $ratio}] $leakage]
}

set commit unknown
catch {
    set commit [exec git -C $bench::root rev-parse --short HEAD 2>/dev/null]
    if {[exec git -C $bench::root status --porcelain --untracked-files=no 2>/dev/null] ne ""} {
        append commit " with local changes"
    }
}
set params [file join $dir gustr_model_params.svh]
set out [open $params w]
puts $out "// Generated at $corner by benches/model.tcl (signoff sim signoff/gustr.toml model --corner $corner), commit $commit"
puts $out "\n// Tap voltage held by the loop, gustr_core at code 16, 3.3 V, 1 mA, DC sweep -40 to 125 C in 15 C steps"
puts $out [format "// Residual of the fit %.3g V" $feedback_worst]
lassign $feedback_fit v0 m c2 c3 c4 c5 leak
real_param $out VFB_ZERO_KELVIN $v0 "V, threshold difference at 0 K"
real_param $out VFB_KT_FACTOR $m "times kT/q"
real_param $out VFB_CURVE2 $c2 "V/K^2 about 27 C"
real_param $out VFB_CURVE3 $c3 "V/K^3"
real_param $out VFB_CURVE4 $c4 "V/K^4"
real_param $out VFB_CURVE5 $c5 "V/K^5"
real_param $out VFB_LEAKAGE $leak "V at 125 C"
real_param $out LEAKAGE_GAP $gap "eV, activation energy of junction leakage, fixed in the fits"
puts $out "\n// Divider ratio FBD/VOUT, gustr_divider alone with VOUT at 1.8 V, DC sweep -40 to 125 C in 5 C steps"
puts $out [format "// Largest relative residual of the fits %.3g" $divider_worst]
code_table $out divider_ratio_27 0 "Ratio at 27 C without leakage"
code_table $out divider_tc1 1 "Linear temperature coefficient, 1/K"
code_table $out divider_tc2 2 "Quadratic temperature coefficient, 1/K^2"
code_table $out divider_leakage 3 "Ratio lost to junction leakage at 125 C"
puts $out "\n// Line and load, gustr_core at code 16: 3.0 and 3.6 V at 1 and 20 mA, 0.1, 1 and 20 mA at 3.3 V"
foreach {name label} {line "V/V at 1 mA" line_heavy "V/V at 20 mA" rout_light "ohm from 0.1 to 1 mA" \
        rout_heavy "ohm from 1 to 20 mA"} {
    foreach {end t} {cold -40 room 27 hot 125} {
        real_param $out [string toupper ${name}_$end] [set ${name}($end)] "$label, $t C"
    }
}
puts $out "\n// Dropout, gustr_core at code 16, 20 mA, VIN from 3.3 V down at 5 V/ms to where VOUT has fallen 50 mV"
foreach {end t} {cold -40 room 27 hot 125} {
    real_param $out DROPOUT_[string toupper $end] $dropout($end) "ohm, (VIN - VOUT)/IIN at $t C"
}
puts $out "\n// Brown-out, gustr_core at $temp C, 90 ohm load, VIN from $vdd V to 1 V and back at 5.75 V/ms"
real_param $out VIN_READY_FALL $vin_ready_fall "V, READY falls"
real_param $out VIN_READY_RISE $vin_ready_rise "V, READY rises again"
puts $out "\n// Start-up, gustr_core at $temp C and $vdd V, EN rising, 1.8 kohm load, code 16"
real_param $out T_DEAD $t_dead "s from EN to the start of the output ramp"
real_param $out RAMP_RATE $ramp_rate "V/s"
real_param $out T_READY $t_ready "s from EN to READY"
close $out

# Model in both simulators
set model [file join $bench::root model gustr_model.sv]
set testbench [file join $bench::root benches model gustr_model_tb.sv]
set define {GUSTR_MODEL_PARAMS="gustr_model_params.svh"}
set icarus [file join $dir icarus.vvp]
set verilator [file join $dir verilator]

proc build {name args} {
    set log [file join $::dir $name.log]
    if {[catch {exec {*}$args >& $log}]} {
        error "$name failed to build the model, see $log"
    }
}
build icarus iverilog -g2012 -I $dir -D$define -o $icarus $testbench $model
build verilator verilator --binary --timing --build-jobs 1 -Wall -Wno-DECLFILENAME \
    -I$dir +define+$define -Mdir $verilator --top-module gustr_model_tb $testbench $model

# Lines 'model NAME VALUE' of one run, as a dict
proc run_model {name args} {
    if {[catch {exec {*}$args 2>@1} text]} {
        error "$name failed to run the model: $text"
    }
    set results [dict create]
    foreach line [split $text \n] {
        if {[regexp {^model (.+) (\S+)$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "$name printed no number in '$line'"
            }
            dict set results $key $value
        }
    }
    return $results
}

proc run_both {args} {
    set icarus [run_model icarus vvp -n $::icarus {*}$args]
    set verilator [run_model verilator [file join $::verilator Vgustr_model_tb] {*}$args]
    if {[lsort [dict keys $icarus]] ne [lsort [dict keys $verilator]]} {
        error "Icarus printed [dict size $icarus] results and Verilator [dict size $verilator], not the same ones"
    }
    dict for {key value} $icarus {
        if {abs($value - [dict get $verilator $key]) > 1e-6} {
            error "model $key: Icarus $value, Verilator [dict get $verilator $key]"
        }
    }
    return [list $icarus $verilator]
}

proc expect {results key} {
    if {![dict exists $results $key]} {
        error "the model printed no $key"
    }
    return [dict get $results $key]
}

# Model's own trim from its 27 C curve
lassign [run_both] table
set rows {}
for {set code 0} {$code < 32} {incr code} {
    lappend rows [list $code [expect $table "code $code"]]
}
set code_model [quietly {bench::choose_code $rows [file join $dir codes_model.csv]}]

lassign [run_both +code=$code_model] icarus verilator

# Model behaviour
# The module's equations must give what the fits give at 3.3 V and 1 mA.
proc fitted {code t} {
    return [expr {[evaluate feedback_basis $::feedback_fit $t] / [evaluate divider_basis $::divider($code) $t]}]
}
foreach results [list $icarus $verilator] {
    for {set code 0} {$code < 32} {incr code} {
        if {abs([expect $results "code $code"] - [fitted $code 27.0]) > 1e-6} {
            error "model code $code gives [expect $results "code $code"] V, its fits [fitted $code 27.0] V"
        }
    }
    foreach row $trimmed {
        set t [expr {int(round([lindex $row 0]))}]
        if {abs([expect $results "temp $t"] - [fitted $code_model $t]) > 1e-6} {
            error "model at $t C gives [expect $results "temp $t"] V, its fits [fitted $code_model $t] V"
        }
    }

    foreach key {t_ready t_ready_restart} {
        if {abs([expect $results $key] - $t_ready) > 1e-11} {
            error "model $key is [expect $results $key] s, not $t_ready s"
        }
    }
    foreach key {ready_brownout vout_brownout ready_off vout_off} {
        if {[expect $results $key] != 0} {
            error "model $key is [expect $results $key], not 0"
        }
    }
    if {[expect $results vout_started] != [expect $results "code 16"]} {
        error "model output after start-up differs from its code table"
    }
}

# Trimmed output against temperature
set csv [open [file join $dir vout_temp.csv] w]
puts $csv "temp,vout_transistors,vout_icarus,vout_verilator"
set vout_error 0.0
foreach row $trimmed {
    lassign $row t transistors
    set key "temp [expr {int(round($t))}]"
    set from_icarus [expect $icarus $key]
    set from_verilator [expect $verilator $key]
    puts $csv [format "%g,%.6f,%.6f,%.6f" $t $transistors $from_icarus $from_verilator]
    set vout_error [expr {max($vout_error, abs($from_icarus - $transistors), abs($from_verilator - $transistors))}]
    note [format "trimmed %g C: transistors %.6f V, model %.6f V" $t $transistors $from_icarus]
}
close $csv

bench::figure vout_error $vout_error
bench::figure code_transistors $code_transistors
bench::figure code_model $code_model
foreach t {-40 27 125} {
    foreach vin {3000 3600} {
        foreach load {100 20000} {
            bench::figure vout_model [expect $icarus "point $t $vin $load"]
        }
    }
}
bench::figure fb_residual $feedback_worst
bench::figure divider_residual $divider_worst
set ratio $divider($code_transistors)
bench::figure divider_tc [expr {([evaluate divider_basis $ratio 125] - [evaluate divider_basis $ratio -40]) \
    / ([evaluate divider_basis $ratio 27] * 165.0)}]
bench::figure t_ready $t_ready
bench::figure vin_ready_fall $vin_ready_fall
bench::figure vin_ready_rise $vin_ready_rise
note "run time [expr {([clock milliseconds] - $began) / 1000.0}] s"
close $model_log
