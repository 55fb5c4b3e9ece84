# Step check of a frequency point: the bench step against half of it
source [file join [file dirname [info script]] vco_bench.tcl]

::bench::main {
    ::bench::setup
    set point [list [list 4 8 0.6]]
    set coarse [lindex [dict get [::bench::run_points step_full $point freq] freq] 0]
    set ::bench::step [expr {$::bench::step / 2}]
    set fine [lindex [dict get [::bench::run_points step_half $point freq] freq] 0]
    ::bench::figure f_step_mhz [expr {$coarse / 1e6}]
    ::bench::figure f_half_step_mhz [expr {$fine / 1e6}]
    ::bench::figure shift_pct [expr {abs($coarse - $fine) / $fine * 100}]
    ::bench::finish
}
