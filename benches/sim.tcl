# GUSTR whole-regulator transient: enable, trim load, load levels, a load
# dropped while READY is low, re-enable, brown-out and reload.

source [file join [file dirname [info script]] lib bench.tcl]
lappend auto_path [file join $bench::root tcl]
package require gustr

set dir [bench::env SIGNOFF_DIR]
set vdd [bench::env SIGNOFF_VDD]
set temp [bench::env SIGNOFF_TEMP]

# corner's code, found as a tester would at 27 C
file mkdir [file join $dir search]
set deck [file join $dir search search.sp]
bench::write_deck $deck "GUSTR trim search" $bench::dc_circuit
bench::start $deck
set code [bench::choose_code [bench::search_codes] [file join $dir codes.csv]]
bench::stop
bench::figure code $code

# Trim pins come from kit buffers on VOUT, as the integrator's 1.8 V logic.
# A different code is offered during the load that READY must drop.
set probe [expr {$code == 3 ? 5 : 3}]
proc pins {code probe ld_times} {
    set text {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {1.8 * (($code >> $bit) & 1)}]
        set other [expr {1.8 * (($probe >> $bit) & 1)}]
        append text "vd$bit d${bit}_src 0 pwl(0 $level 550u $level 550.01u $other 570u $other 570.01u $level)\n"
        append text "rd$bit d${bit}_src d${bit}_in 1k\n"
        append text "xd$bit d${bit}_in 0 0 vout vout d$bit sky130_fd_sc_hd__buf_2\n"
    }
    set edges {0 0}
    foreach t $ld_times {
        lappend edges $t 0 [expr {$t + 2e-9}] 1.8 [expr {$t + 100e-9}] 1.8 [expr {$t + 102e-9}] 0
    }
    append text "vld ld_src 0 pwl($edges)\nrld ld_src ld_in 1k\n"
    append text "xld ld_in 0 0 vout vout ld sky130_fd_sc_hd__buf_2\n"
    return $text
}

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
set deck [file join $dir first first.sp]
bench::write_deck $deck "GUSTR start-up, READY timing" [circuit $vdd [pins $code $probe {}]]
bench::start $deck
set text [bench::command "option temp=$temp
save v(ready)
tran 50n 200u 0 100n
meas tran rise when v(ready)=0.9 rise=1
print rise"]
set first_load [expr {ceil(([bench::value $text rise] + 20e-6) * 1e6) * 1e-6}]
bench::stop

set deck [file join $dir sim.sp]
bench::write_deck $deck "GUSTR whole regulator in transient" \
    [circuit $vdd [pins $code $probe [list $first_load 560e-6 700e-6 950e-6]]]
bench::start $deck
# The kit flip-flops lost a load at the default reltol, so it is tightened here.
bench::command "option temp=$temp
option reltol=1e-4
save v(vout) i(vsup) v(ready) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4)
tran 50n 1100u 0 100n"

proc average {from to} {
    set text [bench::command "meas tran level avg v(vout) from=$from to=$to\nprint level"]
    return [bench::value $text level]
}

# code held by the register, read from the trim nets
proc held_code {at} {
    set code 0
    for {set bit 0} {$bit < 5} {incr bit} {
        set text [bench::command "meas tran bit find v(xdut.t$bit) at=$at\nprint bit"]
        if {[bench::value $text bit] > 0.9} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# settled levels: 1, 0.1 and 20 mA, then 1 mA after the reload
foreach window {{280u 300u} {380u 400u} {480u 500u} {1080u 1100u}} {
    bench::figure vout [average {*}$window]
}

set text [bench::command "meas tran peak max v(vout) from=10u to=1100u\nprint peak"]
bench::figure vout_peak [bench::value $text peak]
set text [bench::command "let iin = -i(vsup)\nmeas tran ipk max iin from=0 to=1100u\nprint ipk"]
bench::figure i_peak [bench::value $text ipk]
set text [bench::command "meas tran rise when v(ready)=0.9 rise=1\nprint rise"]
bench::figure t_ready [bench::value $text rise]
bench::figure t_first_load $first_load

# register contents at each step of the sequence
set code_error 0
foreach {name at expected} [list code_loaded 500u $code code_dropped 590u 16 \
        code_reloaded_enable 740u $code code_after_brownout 940u 16 code_final 1100u $code] {
    set held [held_code $at]
    bench::figure $name $held
    if {$held != $expected} {
        set code_error 1
    }
}
bench::figure code_offered_dropped $probe
bench::figure code_error $code_error
bench::stop
