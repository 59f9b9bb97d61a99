package ifneeded gustr 1.0 [list source [file join $dir trim.tcl]]
