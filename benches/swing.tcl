# Swing row: trim, then the tank swing at the two window tune voltages
source [file join [file dirname [info script]] vco_bench.tcl]

::bench::main {
    ::bench::setup
    set trim [::bench::trim]
    set band [dict get $trim band]
    set current [dict get $trim current]
    set vlow [dict get $trim vlow]
    set vhigh [dict get $trim vhigh]

    lassign [::bench::swings $band $current [list $vlow $vhigh]] swing_low swing_high
    ::bench::figure vdiff_pk_v [expr {min($swing_low, $swing_high)}]
    ::bench::figure swing_4840_v $swing_low
    ::bench::figure swing_4900_v $swing_high
    ::bench::figure trim_band $band
    ::bench::figure trim_current $current
    ::bench::finish
}
