# Band rows: trim, then the chosen band over the tune range
source [file join [file dirname [info script]] vco_bench.tcl]

::bench::main {
    ::bench::setup
    set trim [::bench::trim]
    set band [dict get $trim band]
    set current [dict get $trim current]

    # chosen band and its neighbours at the ends of the tune range
    set wanted {}
    foreach neighbour [list [expr {$band - 1}] $band [expr {$band + 1}]] {
        if {$neighbour < 0 || $neighbour > 7} {
            continue
        }
        set voltages [expr {$neighbour == $band ? {0.2 0.6 1.0} : {0.2 1.0}}]
        foreach vtune $voltages {
            lappend wanted [list $neighbour $vtune]
        }
    }
    set missing {}
    foreach point $wanted {
        if {![llength [::bench::known $trim $current {*}$point]]} {
            lappend missing $point
        }
    }
    set fresh [dict create]
    if {[llength $missing]} {
        foreach point $missing freq [::bench::frequencies $current $missing] {
            dict set fresh $point $freq
        }
    }

    set chosen {}
    foreach point $wanted {
        lassign $point which vtune
        set freq [expr {[dict exists $fresh $point] ? [dict get $fresh $point] : [lindex [::bench::known $trim $current {*}$point] 0]}]
        if {$which == $band} {
            dict set chosen $vtune $freq
        } else {
            ::bench::figure [format "neighbour%s_v%02.0f_mhz" [expr {$which < $band ? "_below" : "_above"}] [expr {$vtune * 10}]] [expr {$freq / 1e6}]
        }
    }
    set values [dict values $chosen]
    set fmin [tcl::mathfunc::min {*}$values]
    set fmax [tcl::mathfunc::max {*}$values]
    set centre [dict get $chosen 0.6]

    ::bench::figure fmin_mhz [expr {$fmin / 1e6}]
    ::bench::figure fmax_mhz [expr {$fmax / 1e6}]
    ::bench::figure f06_mhz [expr {$centre / 1e6}]
    ::bench::figure below_06_mhz [expr {abs([dict get $chosen 0.2] - $centre) / 1e6}]
    ::bench::figure above_06_mhz [expr {abs([dict get $chosen 1.0] - $centre) / 1e6}]
    ::bench::figure trim_band $band
    ::bench::figure trim_current $current
    ::bench::figure trim_points [dict get $trim points]
    ::bench::finish
}
