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
set pins {}
for {set bit 0} {$bit < 5} {incr bit} {
    set level [expr {($code >> $bit) & 1 ? "vout" : "0"}]
    append pins "xd$bit $level 0 0 vout vout d$bit sky130_fd_sc_hd__buf_2\n"
}
set ld_edges {0 0}
foreach start {100u 560u 700u 950u} {
    set t [expr {[string trimright $start u] * 1e-6}]
    lappend ld_edges [expr {$t}] 0 [expr {$t + 2e-9}] 1.8 [expr {$t + 100e-9}] 1.8 [expr {$t + 102e-9}] 0
}

set body "
vsup sup 0 pwl(0 $vdd 750u $vdd 752u 0.8 820u 0.8 822u $vdd)
rsup sup vin 0.1
ven en_src 0 pwl(0 0 5u 0 5.1u $vdd 550u $vdd 550.1u 0 600u 0 600.1u $vdd)
ren en_src en 1k
iload vout 0 pwl(0 1m 300u 1m 301u 0.1m 400u 0.1m 401u 20m 500u 20m 501u 1m 750u 1m 751u 20m 822u 20m 823u 1m)
cout vout cesr 1u
resr cesr cesl 10m
lesl cesl 0 1n
vld ld_src 0 pwl($ld_edges)
rld ld_src ld_in 1k
xld ld_in 0 0 vout vout ld sky130_fd_sc_hd__buf_2
$pins
xdut vin 0 vout en d4 d3 d2 d1 d0 ld ready gustr

"
set deck [file join $dir sim.sp]
bench::write_deck $deck "GUSTR whole regulator in transient" $body
bench::start $deck
bench::command "option temp=$temp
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

# register contents at each step of the sequence
bench::figure code_loaded [held_code 500u]
bench::figure code_dropped [held_code 590u]
bench::figure code_reloaded_enable [held_code 740u]
bench::figure code_after_brownout [held_code 940u]
bench::figure code_final [held_code 1100u]
bench::figure code_error [expr {[held_code 500u] != $code || [held_code 1100u] != $code}]
bench::stop
