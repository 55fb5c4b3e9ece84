# Main function: the trimmed LO at the divider gates, and the lock point
source [file join [file dirname [info script]] vco_bench.tcl]
package require vco_trim

# A chip that the trim rejects has no trimmed lock point. Its lock is then
# extrapolated from the tune ends of each band at code 8, and the band whose
# lock lies nearest 0.6 V is reported. A band that does not tune at all is
# given a slope of 1 kHz/V, so its lock lands far outside the supply.
proc rejected_lock {reason} {
    ::bench::log "trim rejected the chip: $reason"
    set points {}
    for {set band 0} {$band <= 7} {incr band} {
        lappend points [list $band 0.2] [list $band 1.0]
    }
    set freqs [::bench::frequencies 8 $points]
    set best {}
    for {set band 0} {$band <= 7} {incr band} {
        lassign [lrange $freqs [expr {2 * $band}] [expr {2 * $band + 1}]] flow fhigh
        set slope [expr {($fhigh - $flow) / 0.8}]
        if {abs($slope) < 1e3} {
            set slope -1e3
        }
        set vlock [expr {0.2 + ([::trim::setting target] - $flow) / $slope}]
        ::bench::log [format "band %d: %.6g Hz at 0.2 V, %.6g Hz at 1.0 V, lock %.4g V" $band $flow $fhigh $vlock]
        if {![llength $best] || abs($vlock - 0.6) < abs([lindex $best 1] - 0.6)} {
            set best [list $band $vlock]
        }
    }
    return $best
}

::bench::main {
    ::bench::setup
    if {[catch {::bench::trim} trim]} {
        if {![string match "trim: *" $trim]} {
            error $trim
        }
        lassign [rejected_lock $trim] band vlock
        ::bench::figure vlock_v $vlock
        ::bench::figure trim_rejected 1
        ::bench::figure trim_band $band
        ::bench::finish
        return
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

    ::bench::figure vdiff_pk_v [lindex [dict get $centre lo] 0]
    ::bench::figure vlock_v $vlock
    ::bench::figure f06_mhz [expr {[lindex [dict get $centre freq] 0] / 1e6}]
    ::bench::figure tank_swing_v [lindex [dict get $centre swing] 0]
    ::bench::figure trim_rejected 0
    ::bench::figure trim_band $band
    ::bench::figure trim_current $current
    ::bench::finish
}
