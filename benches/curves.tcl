# Tuning curves of every band at current code 8, for the datasheet
source [file join [file dirname [info script]] vco_bench.tcl]

set code 8
set voltages {0.2 0.4 0.6 0.8 1.0}

::bench::main {
    ::bench::setup

    # one deck a band
    set table [dict create]
    for {set band 0} {$band <= 7} {incr band} {
        set points [lmap vtune $voltages {list $band $vtune}]
        dict set table $band [::bench::measure $code $points]
    }

    # gnuplot blocks, one a band
    set text "# band vtune_v freq_mhz swing_v (current code $code, [dict get $::bench::condition corner], [::bench::vdd] V)\n"
    dict for {band pairs} $table {
        foreach vtune $voltages pair $pairs {
            lassign $pair freq swing
            append text [format "%d %.2f %.3f %.4f\n" $band $vtune [expr {$freq / 1e6}] $swing]
        }
        append text "\n\n"
    }
    ::bench::write_file [file join $::env(SIGNOFF_DIR) curves.dat] [string trimright $text]

    foreach band {0 7} {
        set freqs [lmap pair [dict get $table $band] {lindex $pair 0}]
        ::bench::figure band${band}_f06_mhz [expr {[lindex $freqs 2] / 1e6}]
        ::bench::figure band${band}_tuning_mhz [expr {([lindex $freqs 0] - [lindex $freqs end]) / 1e6}]
    }
    set centre [lmap band {0 1 2 3 4 5 6 7} {lindex [dict get $table $band] 2 0}]
    ::bench::figure mean_band_step_mhz [expr {([lindex $centre 0] - [lindex $centre end]) / 7e6}]
    set swings {}
    dict for {band pairs} $table {
        lappend swings {*}[lmap pair $pairs {lindex $pair 1}]
    }
    ::bench::figure swing_min_v [tcl::mathfunc::min {*}$swings]
    ::bench::finish
}
