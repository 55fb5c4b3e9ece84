package ifneeded vco_negres 1.0 [list source [file join $dir negres.tcl]]
