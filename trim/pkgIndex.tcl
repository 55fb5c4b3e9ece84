package ifneeded vco_trim 1.0 "[list source [file join $dir procedure.tcl]]\n[list source [file join $dir search.tcl]]"
