package ifneeded vco_trim 1.0 [list source [file join $dir trim.tcl]]
