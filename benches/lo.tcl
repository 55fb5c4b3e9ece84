# Main function: the trimmed LO at the divider gates, and the lock point
source [file join [file dirname [info script]] vco_bench.tcl]
package require vco_trim

::bench::main {
    ::bench::setup
    set trim [::bench::trim]
    set band [dict get $trim band]
    set current [dict get $trim current]

    set points [list [list $band $current 0.2] [list $band $current 1.0]]
    set ends [dict get [::bench::run_points lo_ends $points freq] freq]
    set centre [::bench::run_points lo_centre [list [list $band $current 0.6]] {freq lo swing}]

    set table [dict create $band [list [list 0.2 [lindex $ends 0]] [list 0.6 [lindex [dict get $centre freq] 0]] [list 1.0 [lindex $ends 1]]]]
    set vlock [::trim::tune_for $table $band [::trim::setting target]]

    ::bench::figure vdiff_pk_v [lindex [dict get $centre lo] 0]
    ::bench::figure vlock_v $vlock
    ::bench::figure f06_mhz [expr {[lindex [dict get $centre freq] 0] / 1e6}]
    ::bench::figure tank_swing_v [lindex [dict get $centre swing] 0]
    ::bench::figure trim_band $band
    ::bench::figure trim_current $current
    ::bench::finish
}
