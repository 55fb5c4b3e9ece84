# Start-up margin: gross negative conductance across the drains over the total tank loss
source [file join [file dirname [info script]] vco_bench.tcl]

::bench::main {
    ::bench::setup
    set omega [expr {2 * acos(-1) * 4.87e9}]

    lassign [::bench::coil] gcoil inductance

    set mids {}
    set lows {}
    set qs {}
    foreach band {0 7} {
        foreach vtune {0.2 0.6 1.0} {
            # passive loss with the tail off
            set codes [::bench::code_values $band 0 $vtune]
            set name [format "passive_b%d_v%02.0f" $band [expr {$vtune * 10}]]
            set goff [::bench::conductance [::bench::across $name $codes off]]
            set total [expr {$goff + $gcoil}]
            lappend qs [expr {1.0 / ($omega * $inductance * $total)}]

            foreach code {0 8 15} {
                set codes [::bench::code_values $band $code $vtune]
                set name [format "negres_b%d_c%02d_v%02.0f" $band $code [expr {$vtune * 10}]]
                set gon [::bench::conductance [::bench::across $name $codes on]]
                set gross [expr {$goff - $gon}]
                set margin [expr {$gross / $total}]
                ::bench::log [format "%s: net %.3f mS, passive %.3f mS, coil %.3f mS, gross %.3f mS, margin %.2f" \
                    $name [expr {$gon * 1e3}] [expr {$goff * 1e3}] [expr {$gcoil * 1e3}] [expr {$gross * 1e3}] $margin]
                if {$code == 8 && $vtune == 0.6} {
                    ::bench::figure [format "margin_mid_band%d" $band] $margin
                    lappend mids $margin
                }
                if {$code == 0} {
                    lappend lows $margin
                }
                if {$code == 8 && $vtune == 0.6 && $band == 0} {
                    ::bench::figure gross_mid_band0_ms [expr {$gross * 1e3}]
                    ::bench::figure total_loss_band0_ms [expr {$total * 1e3}]
                }
            }
        }
    }
    ::bench::figure margin_mid [tcl::mathfunc::min {*}$mids]
    ::bench::figure margin_low [tcl::mathfunc::min {*}$lows]
    ::bench::figure coil_loss_ms [expr {$gcoil * 1e3}]
    ::bench::figure loaded_q_min [tcl::mathfunc::min {*}$qs]
    ::bench::finish
}
