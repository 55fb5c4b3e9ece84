package ifneeded vco_spice 1.0 [list source [file join $dir spice.tcl]]
package ifneeded vco_rst 1.0 [list source [file join $dir rst.tcl]]
