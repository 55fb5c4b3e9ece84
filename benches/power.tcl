# Power row: band step at current code 8, then the supply power
source [file join [file dirname [info script]] vco_bench.tcl]
package require vco_trim

::bench::main {
    ::bench::setup
    set code 8

    set search [::trim::band_search ::bench::measure $code]
    set band [dict get $search band]
    foreach line [dict get $search steps] {
        ::bench::log "trim: $line"
    }

    set found [::bench::run_points power [list [list $band $code 0.6]] {power}]
    ::bench::figure power_mw [expr {[lindex [dict get $found power] 0] * 1e3}]
    ::bench::figure swing_code8_v [lindex [dict get $found swing] 0]
    ::bench::figure trim_band $band
    ::bench::finish
}
