# Start-up margin: gross negative conductance across the drains over the total tank loss
source [file join [file dirname [info script]] vco_bench.tcl]

::bench::main {
    ::bench::setup
    set omega [expr {2 * acos(-1) * 4.87e9}]

    lassign [::bench::coil] gcoil inductance susceptance

    set mids {}
    set lows {}
    set qs {}
    set table {}
    set ratios {}
    foreach band {0 7} {
        foreach vtune {0.2 0.6 1.0} {
            # passive loss with the tail off
            set codes [::bench::code_values $band 0 $vtune]
            set name [format "passive_b%d_v%02.0f" $band [expr {$vtune * 10}]]
            set goff [::bench::conductance [::bench::across $name $codes off]]
            set total [expr {$goff + $gcoil}]
            lappend qs [expr {$susceptance / $total}]

            # loss of each block at mid tune, against the passive total
            if {$vtune == 0.6} {
                set found [::bench::losses [format "loss_b%d" $band] $codes]
                set shares [dict merge [dict create coil $gcoil] [dict get $found groups]]
                set sum 0.0
                dict for {group share} $shares {
                    lappend table [format "loss_%s_band%d_ms" $group $band] [expr {$share * 1e3}]
                    set sum [expr {$sum + $share}]
                }
                lappend table [format "loss_total_band%d_ms" $band] [expr {$total * 1e3}]
                lappend table [format "loss_sum_ratio_band%d" $band] [expr {$sum / $total}]
                lappend table [format "loaded_q_band%d" $band] [expr {$susceptance / $total}]
                lappend ratios $band [expr {$sum / $total}]
                ::bench::log [format "loss_b%d: port %.4f mS from the partition deck, passive %.4f mS" \
                    $band [expr {[dict get $found port] * 1e3}] [expr {$goff * 1e3}]]
            }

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
    foreach {name value} $table {
        ::bench::figure $name $value
    }

    # A share sum off the total means an element went unmeasured.
    foreach {band ratio} $ratios {
        if {abs($ratio - 1) > 0.05} {
            error [format "loss shares of band %d add to %.4f of the total, not within 5%%" $band $ratio]
        }
    }
    ::bench::finish
}
