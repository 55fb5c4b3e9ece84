# Phase noise at 1 MHz, a Leeson-type estimate from .noise at the trimmed codes
source [file join [file dirname [info script]] vco_bench.tcl]

set offset 1e6
set f0 4.87e9

::bench::main {
    ::bench::setup
    set trim [::bench::trim]
    set band [dict get $trim band]
    set current [dict get $trim current]
    set codes [::bench::code_values $band $current 0.6]
    set omega [expr {2 * acos(-1) * $f0}]

    # tank capacitance from the coil, loaded Q from the passive loss with the tail off
    lassign [::bench::coil] gcoil inductance susceptance
    set capacitance [expr {1.0 / ($omega * $omega * $inductance)}]
    set goff [::bench::conductance [::bench::across passive $codes off]]
    set loaded_q [expr {$susceptance / ($goff + $gcoil)}]

    lassign [::bench::noise_run $codes 1] density text
    lassign [::bench::noise_shares $codes $text] shares sum

    # swing at the same codes, from the search where it measured this point
    set pair [::bench::known $trim $current $band 0.6]
    if {![llength $pair]} {
        set pair [lindex [::bench::measure $current [list [list $band 0.6]]] 0]
    }
    set swing [lindex $pair 1]

    # tank voltage noise at the offset, half of it as phase noise
    set impedance [expr {1.0 / (2 * $capacitance * 2 * acos(-1) * $offset)}]
    set ratio [expr {$density * $density * $impedance * $impedance / ($swing * $swing)}]
    ::bench::figure pn_1mhz_dbc [expr {10 * log10($ratio)}]
    ::bench::figure loaded_q $loaded_q
    ::bench::figure noise_density_pa [expr {$density * 1e12}]
    ::bench::figure tank_c_diff_ff [expr {$capacitance * 1e15}]
    ::bench::figure swing_v $swing
    ::bench::figure trim_band $band
    ::bench::figure trim_current $current
    dict for {group share} $shares {
        ::bench::figure noise_share_${group}_pct $share
    }
    ::bench::figure noise_share_sum_pct $sum

    # A sum off 100% means a device's part was lost or counted twice.
    if {abs($sum - 100) > 1} {
        error [format "noise shares add to %.3f%%, not within 1%% of 100%%" $sum]
    }
    ::bench::finish
}
