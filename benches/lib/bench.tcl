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
    puts $init "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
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
            if {[regexp -nocase {error|failed|not found|singular|timestep too small} $text]} {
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

proc bench::figure {name number} {
    puts [format "%s = %.6g" $name $number]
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
    set lines [list "option temp=[dict get $args temp]" \
        "alter vsup dc = [dict get $args vin]" \
        "alter iload dc = [dict get $args load]" op "print v(vout)"]
    return [bench::value [bench::command [join $lines \n]] v(vout)]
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
proc bench::choose_code {rows path} {
    set csv [open $path w]
    puts $csv "code,vout"
    foreach row $rows {
        puts $csv [format "%d,%.6f" {*}$row]
    }
    close $csv
    return [gustr::trim_csv $path]
}
