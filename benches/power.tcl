# Power row: band trim at current code 8, then the supply power
source [file join [file dirname [info script]] vco_bench.tcl]
package require vco_trim

::bench::main {
    ::bench::setup
    set code 8

    # band step alone, as the tester's first step does it
    set points {}
    for {set band 0} {$band <= 7} {incr band} {
        lappend points [list $band 0.6]
    }
    set table {}
    foreach point $points freq [::bench::frequencies $code $points] {
        dict lappend table [lindex $point 0] [list 0.6 $freq]
    }
    set points {}
    foreach band [::trim::bracket $table] {
        lappend points [list $band 0.2] [list $band 1.0]
    }
    foreach point $points freq [::bench::frequencies $code $points] {
        dict lappend table [lindex $point 0] [list [lindex $point 1] $freq]
    }
    set band [::trim::pick_band $table]

    set found [::bench::run_points power [list [list $band $code 0.6]] {power swing}]
    ::bench::figure power_mw [expr {[lindex [dict get $found power] 0] * 1e3}]
    ::bench::figure swing_code8_v [lindex [dict get $found swing] 0]
    ::bench::figure trim_band $band
    ::bench::finish
}
