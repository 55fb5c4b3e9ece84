# Main function: the trimmed LO at the divider gates, and the lock point
source [file join [file dirname [info script]] vco_bench.tcl]
package require vco_trim

::bench::main {
    ::bench::setup
    # A chip that the trim rejects has no lock point to print
    if {[catch {::bench::trim} trim]} {
        if {[string match "trim: *" $trim]} {
            error "lo: no band locks inside 0.2 to 1.0 V, so there is no lock point ($trim)"
        }
        error $trim
    }
    set band [dict get $trim band]
    set current [dict get $trim current]

    set centre [::bench::run_points lo_centre [list [list $band $current 0.6]] {lo}]

    # lock point from every point of the chosen band at the trimmed code
    set points [list [list 0.6 [lindex [dict get $centre freq] 0]]]
    foreach entry [dict get $trim measured] {
        lassign $entry code which vtune freq
        if {$code == $current && $which == $band && abs($vtune - 0.6) > 1e-6} {
            lappend points [list $vtune $freq]
        }
    }
    set target [::trim::setting target]
    set freqs [lmap point $points {lindex $point 1}]
    if {$target < [tcl::mathfunc::min {*}$freqs] || $target > [tcl::mathfunc::max {*}$freqs]} {
        set ends {}
        foreach vtune {0.2 1.0} {
            if {![llength [lsearch -all -real -index 0 $points $vtune]]} {
                lappend ends [list $band $vtune]
            }
        }
        foreach end $ends freq [::bench::frequencies $current $ends] {
            lappend points [list [lindex $end 1] $freq]
        }
    }
    set vlock [::trim::tune_for [dict create $band $points] $band $target]
    if {!($vlock >= 0.2 && $vlock <= 1.0)} {
        error "lo: band $band locks at [format %.3f $vlock] V by extrapolation, outside 0.2 to 1.0 V, so there is no lock point"
    }

    ::bench::figure vdiff_pk_v [lindex [dict get $centre lo] 0]
    ::bench::figure vlock_v $vlock
    ::bench::figure f06_mhz [expr {[lindex [dict get $centre freq] 0] / 1e6}]
    ::bench::figure tank_swing_v [lindex [dict get $centre swing] 0]
    ::bench::figure trim_band $band
    ::bench::figure trim_current $current
    ::bench::finish
}
