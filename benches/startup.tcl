# GUSTR start-up on a 10 us input ramp at 1 mA, with the corner's code loaded at the latest TRIM_LD edge

source [file join [file dirname [info script]] lib bench.tcl]
lappend auto_path [file join $bench::root tcl]
package require gustr

set dir [bench::env SIGNOFF_DIR]
set vdd [bench::env SIGNOFF_VDD]
set temp [bench::env SIGNOFF_TEMP]

# A part that never starts gives no plausible output to trim. It keeps the reset
# code and goes on, so that the start-up row fails on its own figures.
try {
    set code [bench::corner_code $dir]
    bench::figure code $code
} trap {GUSTR TRIM VALUE} {message} {
    puts "note: no trim code, the search gave $message"
    set code {}
}

# EN is tied to VIN through 1k, so the ramp at 1 us starts the regulator.
proc circuit {vdd pins} {
    return "
vsup sup 0 pwl(0 0 1u 0 11u $vdd)
rsup sup vin 0.1
ren vin en 1k
rload vout 0 1.8k
cout vout cesr 1u
resr cesr cesl 10m
lesl cesl 0 1n
$pins
xdut vin 0 vout en d4 d3 d2 d1 d0 ld ready gustr
"
}

# READY timing
# A READY later than 300 us leaves no time to settle after the load, so the first run stops there.
file mkdir [file join $dir first]
set pins_code [expr {$code eq "" ? 16 : $code}]
set rise [bench::ready_rise [file join $dir first first.sp] "GUSTR start-up, READY timing" \
    [circuit $vdd [bench::trim_pins $pins_code {}]] $temp 300u]
if {$code eq ""} {
    set loads {}
} elseif {$rise eq ""} {
    puts "note: READY stayed low for 300 us, so no trim code is loaded"
    set loads {}
} else {
    set load [expr {floor(($rise + 200e-6) * 1e7) * 1e-7}]
    set loads [list $load]
}

set deck [file join $dir startup.sp]
bench::write_deck $deck "GUSTR start-up on a 10 us input ramp at 1 mA" \
    [circuit $vdd [bench::trim_pins $pins_code $loads]]
bench::start $deck
# At the default reltol the kit set flip-flop lost its bit after the load at tt, 125 C, 3.6 V.
# With trapezoidal integration two reset flip-flops flipped together 40 us after a load at
# ff, 125 C, 3.6 V, with nothing driving them, and in the sim bench under gear alone, so
# the register runs under gear with trtol=1.
bench::command "option temp=$temp
option reltol=1e-4
option method=gear
option trtol=1
save v(vout) i(vsup) v(ready) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4)
tran 50n 700u 0 100n"

# Peaks over the whole run
bench::figure vout_peak [bench::measure "max v(vout) from=0 to=700u"]
bench::command "let iin = -i(vsup)"
bench::figure i_peak [bench::measure "max iin from=0 to=700u"]

if {[llength $loads] > 0} {
    bench::figure t_ready [bench::measure "when v(ready)=0.9 rise=1"]
    bench::figure t_load $load
    set held [bench::held_code 700u]
    if {$held != $code} {
        bench::stop
        error "the trim register holds code $held at 700 us, not the loaded code $code"
    }
}

# Settling, counted only for a start to a valid output
set final [bench::measure "avg v(vout) from=650u to=700u"]
bench::figure vout_final $final
set settle [bench::settle_time $final 1e-6]
if {$settle ne ""} {
    bench::figure t_settle $settle
} else {
    puts [format "note: no t_settle, the final output %.4f V lies outside 1.728 to 1.872 V" $final]
}

# Curves for the datasheet plot, on a 0.5 us grid
bench::command "set wr_singlescale
set wr_vecnames
set wave_plot = \$curplot
setplot new
compose time start=0 stop=700u step=0.5u
settype time time
setscale time
let vout = interpolate({\$wave_plot}.v(vout))
let ready = interpolate({\$wave_plot}.v(ready))
let iin = interpolate({\$wave_plot}.iin)
wrdata startup.txt vout ready iin"
bench::stop
