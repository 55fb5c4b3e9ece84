# Pushing row: trim, then the frequency at three supplies, codes and tune fixed
source [file join [file dirname [info script]] vco_bench.tcl]

::bench::main {
    ::bench::setup
    set trim [::bench::trim]
    set band [dict get $trim band]
    set current [dict get $trim current]

    set supplies {1.14 1.20 1.26}
    set points {}
    foreach supply $supplies {
        lappend points [list $band $current 0.6 $supply]
    }
    set found [dict get [::bench::run_points pushing $points freq] freq]

    set worst 0
    foreach low [lrange $supplies 0 end-1] high [lrange $supplies 1 end] flow [lrange $found 0 end-1] fhigh [lrange $found 1 end] {
        set slope [expr {abs($fhigh - $flow) / ($high - $low) / 1e6}]
        set worst [expr {max($worst, $slope)}]
    }
    foreach supply $supplies freq $found {
        ::bench::figure [format "f_%03.0f_mhz" [expr {$supply * 100}]] [expr {$freq / 1e6}]
    }
    ::bench::figure pushing_mhz_per_v $worst
    ::bench::figure trim_band $band
    ::bench::figure trim_current $current
    ::bench::finish
}
