package ifneeded vco_bench 1.0 [list source [file join $dir vco_bench.tcl]]
