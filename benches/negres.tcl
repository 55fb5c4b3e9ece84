# Start-up margin: net negative conductance across the drains, tank coil out
source [file join [file dirname [info script]] vco_bench.tcl]
package require vco_negres

# The top level with the tank coil taken out and 1 H chokes for the drains' DC
proc circuit_without_coil {} {
    set handle [open [file join $::bench::root cells vco.spice]]
    set text [read $handle]
    close $handle
    set kept {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(\.subckt|\.ends|xtank\s)} $line]} {
            continue
        }
        lappend kept $line
    }
    return "[join $kept \n]\nVground vss 0 0\n* DC feed in place of the tank coil\nLfeedp vdd outp 1\nLfeedn vdd outn 1\n"
}

::bench::main {
    set condition [::bench::setup]
    set dir [file join [dict get $condition dir] runs]
    set includes [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    set core [circuit_without_coil]

    # the coil's own loss across the drains
    set coil [::bench::write_file [file join $dir coil.cir] "Xtank outp outn vdd tank_coil\nVdd vdd 0 0\n"]
    set gcoil [::negres::conductance $coil outp outn -include $includes -dir $dir -name coil]

    set fixture [::bench::fixture dc]
    set worst_low Inf
    foreach band {0 7} {
        foreach code {0 8 15} {
            foreach vtune {0.2 0.6 1.0} {
                set codes [::bench::code_values $band $code $vtune]
                set text [string map {"Xdut vdd 0 iref vtune band0 band1 band2 cur0 cur1 cur2 cur3 lop lon vco" ""} [::bench::fixture dc $codes]]
                set name [format "negres_b%d_c%02d_v%02.0f" $band $code [expr {$vtune * 10}]]
                set netlist [::bench::write_file [file join $dir $name.cir] "$text\n$core"]
                set gnet [::negres::conductance $netlist outp outn -include $includes -dir $dir -name $name]
                ::bench::incr_points
                set margin [expr {-$gnet / $gcoil}]
                ::bench::log [format "%s: net %.3f mS, coil %.3f mS, margin %.2f" $name [expr {$gnet * 1e3}] [expr {$gcoil * 1e3}] $margin]
                if {$code == 8 && $vtune == 0.6} {
                    ::bench::figure [format "margin_mid_band%d" $band] $margin
                    lappend mids $margin
                }
                if {$code == 0} {
                    set worst_low [expr {min($worst_low, $margin)}]
                }
            }
        }
    }
    ::bench::figure margin_mid [tcl::mathfunc::min {*}$mids]
    ::bench::figure margin_low $worst_low
    ::bench::figure coil_loss_ms [expr {$gcoil * 1e3}]
    ::bench::finish
}
