package ifneeded vco_negres 1.0 [list source [file join $dir negres.tcl]]
package ifneeded vco_envelope 1.0 [list source [file join $dir envelope.tcl]]
package ifneeded vco_loss 1.0 [list source [file join $dir loss.tcl]]
