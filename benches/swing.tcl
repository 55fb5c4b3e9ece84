# Swing row: trim, then the tank swing at the two window tune voltages
source [file join [file dirname [info script]] vco_bench.tcl]

::bench::main {
    ::bench::setup
    set trim [::bench::trim]
    set band [dict get $trim band]
    set current [dict get $trim current]
    set vlow [dict get $trim vlow]
    set vhigh [dict get $trim vhigh]

    # the window swings, unless the search took them at this very window
    set swings {}
    foreach vtune [list $vlow $vhigh] {
        set pair [::bench::known $trim $current $band $vtune]
        if {![llength $pair]} {
            set pair [lindex [::bench::measure $current [list [list $band $vtune]]] 0]
        }
        lappend swings [lindex $pair 1]
    }
    lassign $swings swing_low swing_high

    # headroom: the top code at the same window
    set top [::bench::measure 15 [list [list $band $vlow] [list $band $vhigh]]]
    set swing_top [expr {min([lindex $top 0 1], [lindex $top 1 1])}]

    ::bench::figure vdiff_pk_v [expr {min($swing_low, $swing_high)}]
    ::bench::figure swing_4840_v $swing_low
    ::bench::figure swing_4900_v $swing_high
    ::bench::figure swing_code15_v $swing_top
    ::bench::figure trim_band $band
    ::bench::figure trim_current $current
    ::bench::finish
}
