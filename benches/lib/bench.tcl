# Shared procedures of the command benches: decks, ngspice in pipe mode, figures

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable spice {}
    variable log {}
}

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

# Run folder: signoff's, or one under build/ when a bench is run by hand
proc bench::folder {name} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return $::env(SIGNOFF_DIR)
    }
    variable root
    return [file join $root build $name]
}

# Deck with the corner's header, the listed cells and the project's levels
proc bench::write_deck {path title body} {
    variable root
    set out [open $path w]
    puts $out "* $title"
    puts $out ".include [env SIGNOFF_HEADER]"
    puts $out ".include [env SIGNOFF_NETLIST]"
    puts $out [inline spice/gustr.spice]
    puts $out [inline benches/code_drive.spice]
    puts $out $body
    puts $out ".end"
    close $out
}

# Project files with their includes written in place, since ngspice resolves
# a nested include against the deck's folder rather than the project's.
proc bench::inline {path} {
    variable root
    set in [open [file join $root $path] r]
    set text {}
    foreach line [split [read $in] \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> name] && [file pathtype $name] eq "relative"} {
            append text [inline $name] \n
        } else {
            append text $line \n
        }
    }
    close $in
    return $text
}

# ngspice stays open for the whole run so that the mismatch draw is kept.
proc bench::start {deck} {
    variable spice
    variable log
    set dir [file dirname $deck]
    set init [open [file join $dir .spiceinit] w]
    puts $init "set num_threads=1\nset noaskquit\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
    close $init
    set log [open [file join $dir ngspice.log] w]
    set here [pwd]
    cd $dir
    set spice [open "|ngspice -p [file tail $deck] 2>@1" r+]
    cd $here
    fconfigure $spice -buffering line -translation lf
    command "echo ready"
}

# Send control lines, return what ngspice printed up to the marker
proc bench::command {lines} {
    variable spice
    variable log
    set marker "bench_done_[clock clicks]"
    foreach line [split $lines \n] {
        if {[string trim $line] ne ""} {
            puts $spice $line
        }
    }
    puts $spice "echo $marker"
    set text {}
    while {[gets $spice line] >= 0} {
        puts $log $line
        if {[string match "*$marker*" $line]} {
            # A failed gmin step that a later step recovers is only a warning;
            # an operating point that stays unsolved ends in an error or an abort.
            set checked [regsub -all -line {^Warning: (Dynamic|True) gmin stepping failed$} $text {}]
            if {[regexp -nocase {error|failed|not found|singular|timestep too small|aborted} $checked]} {
                error "ngspice: [string trim $text]"
            }
            return $text
        }
        append text $line \n
    }
    error "ngspice ended before answering; see [file join [pwd] ngspice.log]"
}

proc bench::stop {} {
    variable spice
    variable log
    puts $spice quit
    catch {close $spice}
    close $log
}

# The value that ngspice printed for one vector, as in 'v(vout) = 1.8'
proc bench::value {text name} {
    set pattern "(?n)^\\s*[regsub -all {[][()\\.]} $name {\\\0}]\\s*=\\s*(\\S+)"
    if {![regexp $pattern $text -> number] || ![string is double -strict $number]} {
        error "no value for $name in: [string trim $text]"
    }
    return $number
}

# Figures print as 'name = value' for signoff. make sim sets BENCH_TABLE to get a
# table with each figure's unit and when it was taken.
proc bench::figure {name number {unit {}} {taken {}}} {
    if {[table_mode]} {
        puts [format "%-20s %12.6g %-2s  %s" $name $number $unit $taken]
    } else {
        puts [format "%s = %.6g" $name $number]
    }
}

proc bench::table_mode {} {
    return [expr {[info exists ::env(BENCH_TABLE)] && $::env(BENCH_TABLE) ne ""}]
}

# Regulator with its code driven by kit buffers, for DC runs
set bench::dc_circuit {
vsup sup 0 3.3
rsup sup vin 0.1
ven en_src 0 3.3
ren en_src en 1k
iload vout 0 1m
xcore vin 0 vout en ready t0 t1 t2 t3 t4 gustr_core
xcode vout 0 t0 t1 t2 t3 t4 code_drive code=16
}

proc bench::set_code {code} {
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "alter @e.xcode.e$bit\[gain\] = [expr {($code >> $bit) & 1}]"
    }
    bench::command [join $lines \n]
}

proc bench::output {args} {
    bench::command [join [list "option temp=[dict get $args temp]" \
        "alter vsup dc = [dict get $args vin]" \
        "alter iload dc = [dict get $args load]"] \n]
    return [bench::operating_point v(vout)]
}

# Source stepping alone, without ngspice's first plain Newton pass (noopiter), finds
# the core's operating point about six times faster than the default, which tries
# Newton and gmin stepping first. Whether a point converges depends on the path
# more than on the point: a tt sample that failed at 27 C, 3.6 V, 0.1 mA with the
# Newton pass converged without it, and also with reltol at 1e-4. So a failed
# point is tried again with reltol at 1e-4 and then with gmin stepping first. The
# DC benches run at ngspice's default reltol of 1e-3, which the second attempt puts back.
set bench::op_attempts {
    {set {gminsteps=0 noopiter=1} reset {}}
    {set {gminsteps=0 noopiter=1 reltol=1e-4} reset {reltol=1e-3}}
    {set {gminsteps=1 noopiter=0} reset {}}
}

proc bench::operating_point {probe} {
    variable op_attempts
    set count [llength $op_attempts]
    foreach attempt $op_attempts {
        incr count -1
        set lines {}
        foreach option [dict get $attempt set] {
            lappend lines "option $option"
        }
        lappend lines op "print $probe"
        set failed [catch {bench::command [join $lines \n]} text]
        foreach option [dict get $attempt reset] {
            bench::command "option $option"
        }
        if {!$failed} {
            return [bench::value $text $probe]
        }
        if {$count == 0} {
            error $text
        }
    }
}

# Output at every code at 27 C, 3.3 V and 1 mA
proc bench::search_codes {} {
    set rows {}
    for {set code 0} {$code < 32} {incr code} {
        set_code $code
        lappend rows [list $code [output temp 27 vin 3.3 load 1e-3]]
    }
    return $rows
}

# The production procedure picks the code from the file a tester would write.
# A part that no code trims keeps its closest code, so that the rows judge the
# figures it really gives.
proc bench::choose_code {rows path} {
    set csv [open $path w]
    puts $csv "code,vout"
    foreach row $rows {
        puts $csv [format "%d,%.6f" {*}$row]
    }
    close $csv
    try {
        return [gustr::trim_csv $path]
    } trap {GUSTR TRIM RANGE} {message options} {
        puts "note: $message"
        return [lindex [dict get $options -errorcode] 3]
    }
}

# Corner's code, searched at 27 C in a process of its own as a tester would
proc bench::corner_code {dir} {
    file mkdir [file join $dir search]
    set deck [file join $dir search search.sp]
    write_deck $deck "GUSTR trim search" $bench::dc_circuit
    start $deck
    try {
        set rows [search_codes]
    } finally {
        stop
    }
    return [choose_code $rows [file join $dir codes.csv]]
}

# Trim pins from kit buffers on VOUT, as the integrator's 1.8 V logic drives them.
# TRIM_LD pulses 100 ns high at each of ld_times. offer {code from to} puts another
# code on TRIM_D for a while.
proc bench::trim_pins {code ld_times {offer {}}} {
    set text {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {1.8 * (($code >> $bit) & 1)}]
        set points [list 0 $level]
        if {[llength $offer] == 3} {
            lassign $offer other from to
            set other [expr {1.8 * (($other >> $bit) & 1)}]
            lappend points $from $level [expr {$from + 10e-9}] $other $to $other [expr {$to + 10e-9}] $level
        }
        append text "vd$bit d${bit}_src 0 pwl($points)\n"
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

# First short run: when READY rises, or an empty string if it stays low.
# The run stops at the rise.
proc bench::ready_rise {deck title circuit temp length} {
    write_deck $deck $title $circuit
    start $deck
    command "option temp=$temp
save v(ready)
stop when v(ready) > 0.9
tran 50n $length 0 100n"
    if {[measure "max v(ready)"] <= 0.9} {
        stop
        return {}
    }
    set rise [measure "when v(ready)=0.9 rise=1"]
    stop
    return $rise
}

# One tran measure, for example 'max v(vout) from=0 to=700u'
proc bench::measure {spec} {
    set text [command "meas tran bench_value $spec\nprint bench_value"]
    return [value $text bench_value]
}

# Code held by the trim register, read from the trim nets
proc bench::held_code {at} {
    set code 0
    for {set bit 0} {$bit < 5} {incr bit} {
        if {[measure "find v(xdut.t$bit) at=$at"] > 0.9} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# Time from start after which VOUT stays within 2% of final. Empty when final is no
# valid output, because a regulator that never starts holds still as well.
proc bench::settle_time {final start} {
    if {$final < 1.728 || $final > 1.872} {
        return {}
    }
    command "let band = abs(v(vout) - $final) - [expr {0.02 * $final}]"
    return [expr {[measure "when band=0 cross=last"] - $start}]
}
