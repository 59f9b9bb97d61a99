# GUSTR whole-regulator transient: enable, trim load, load levels, a load
# dropped while READY is low, re-enable, brown-out and reload.

source [file join [file dirname [info script]] lib bench.tcl]
lappend auto_path [file join $bench::root tcl]
package require gustr

set dir [bench::env SIGNOFF_DIR]
set vdd [bench::env SIGNOFF_VDD]
set temp [bench::env SIGNOFF_TEMP]

set code [bench::corner_code $dir]
bench::figure code $code {} "chosen by gustr::trim from the search at 27 C, 3.3 V, 1 mA"

# A different code is offered during the load that READY must drop.
set probe [expr {$code == 3 ? 5 : 3}]

proc circuit {vdd pins} {
    return "
vsup sup 0 pwl(0 $vdd 750u $vdd 752u 0.8 820u 0.8 822u $vdd)
rsup sup vin 0.1
ven en_src 0 pwl(0 0 5u 0 5.1u $vdd 550u $vdd 550.1u 0 600u 0 600.1u $vdd)
ren en_src en 1k
iload vout 0 pwl(0 1m 300u 1m 301u 0.1m 400u 0.1m 401u 20m 500u 20m 501u 1m 750u 1m 751u 20m 822u 20m 823u 1m)
cout vout cesr 1u
resr cesr cesl 10m
lesl cesl 0 1n
$pins
xdut vin 0 vout en d4 d3 d2 d1 d0 ld ready gustr
"
}

# First pass: when READY rises. The earliest load allowed is 20 us later.
file mkdir [file join $dir first]
set rise [bench::ready_rise [file join $dir first first.sp] "GUSTR start-up, READY timing" \
    [circuit $vdd [bench::trim_pins $code {} [list $probe 550e-6 570e-6]]] $temp 200u]
if {$rise eq ""} {
    error "READY stayed low for 200 us after EN rose"
}
set first_load [expr {ceil(($rise + 20e-6) * 1e6) * 1e-6}]
set first_load_us [format %g [expr {$first_load * 1e6}]]

set deck [file join $dir sim.sp]
bench::write_deck $deck "GUSTR whole regulator in transient" \
    [circuit $vdd [bench::trim_pins $code [list $first_load 560e-6 700e-6 950e-6] [list $probe 550e-6 570e-6]]]
bench::start $deck
# The kit flip-flops lost a load at the default reltol, so it is tightened here. Gear
# with trtol=1 as in the startup bench: two of them flipped under trapezoidal, and two
# flipped here at ff under gear alone, each time with nothing driving them.
bench::command "option temp=$temp
option reltol=1e-4
option method=gear
option trtol=1
save v(vout) i(vsup) v(ready) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4)
tran 50n 1100u 0 100n"

# Start-up
bench::figure t_ready [bench::measure "when v(ready)=0.9 rise=1"] s "READY rises, EN high at 5 us"
bench::figure t_first_load $first_load s "first TRIM_LD edge, 20 us after READY in the first pass"

# Settled levels
# The rows function and function_typical judge every 'vout' line.
# Windows are in microseconds.
foreach {name from to what} {
    vout_1ma 280 300 "1 mA, after start-up and the trim load"
    vout_100ua 380 400 "0.1 mA"
    vout_20ma 480 500 "20 mA"
    vout_1ma_reload 1080 1100 "1 mA, after the brown-out and the reload"
} {
    set level [bench::measure "avg v(vout) from=${from}u to=${to}u"]
    bench::figure $name $level V "average over $from to $to us, $what"
    if {![bench::table_mode]} {
        bench::figure vout $level
    }
}

# Peaks by event
bench::figure vout_peak [bench::measure "max v(vout) from=10u to=1100u"] V "largest over 10 to 1100 us"
bench::command "let iin = -i(vsup)"
foreach {name from to what} [list \
        i_peak_startup 0 $first_load_us "EN rises at 5 us" \
        i_peak_load_step $first_load_us 550 "trim load, then 1 to 0.1 to 20 to 1 mA at 300, 400 and 500 us" \
        i_peak_reenable 550 750 "EN low from 550 to 600 us" \
        i_peak_brownout 750 1100 "VIN at 0.8 V from 752 to 820 us with 20 mA, then the reload"] {
    bench::figure $name [bench::measure "max iin from=${from}u to=${to}u"] A "largest over $from to $to us, $what"
}

# Register contents at each step of the sequence
set code_error 0
foreach {name at expected what} [list \
        code_loaded 500 $code "after the first load" \
        code_dropped 590 16 "EN low, TRIM_LD at 560 us offers code $probe" \
        code_reloaded_enable 740 $code "after the load at 700 us" \
        code_after_brownout 940 16 "VIN back at 822 us, before the reload" \
        code_final 1100 $code "after the reload at 950 us"] {
    set held [bench::held_code ${at}u]
    bench::figure $name $held {} "held at $at us, $what"
    if {$held != $expected} {
        set code_error 1
    }
}
bench::figure code_offered_dropped $probe {} "offered on TRIM_D while READY is low"
bench::figure code_error $code_error {} "1 when any held code differs from the expected one"
bench::stop
