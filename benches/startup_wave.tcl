# Start-up waveform at the trimmed codes, by the startup bench's method, for the datasheet
source [file join [file dirname [info script]] vco_bench.tcl]

set stop 80e-9
set step 7e-12
set sample_time 10e-12
set period [expr {1 / 4.87e9}]

# Rows of a wrdata file written with one scale column
proc read_columns {path} {
    set handle [open $path]
    set rows {}
    foreach line [split [read $handle] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] && [string is double -strict [lindex $fields 0]]} {
            lappend rows $fields
        }
    }
    close $handle
    if {[llength $rows] < 2} {
        error "startup_wave: $path holds no waveform"
    }
    return $rows
}

# Lowest and highest value in each bucket of one period. At 29 samples a
# period the carrier itself would alias in a small plot, so the envelope is
# kept instead.
proc envelope {rows bucket} {
    set text "# time_ns vd_min_v vd_max_v\n"
    set index -1
    foreach row $rows {
        lassign $row time value
        set which [expr {int($time / $bucket)}]
        if {$which != $index} {
            if {$index >= 0} {
                append text [format "%.4f %.4f %.4f\n" [expr {($index + 0.5) * $bucket * 1e9}] $low $high]
            }
            set index $which
            set low $value
            set high $value
        }
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    return $text
}

::bench::main {
    ::bench::setup
    set trim [::bench::trim]
    set band [dict get $trim band]
    set current [dict get $trim current]
    set codes [::bench::code_values $band $current 0.6]

    # final swing from the settled kicked-tank point, as in the startup bench
    set pair [::bench::known $trim $current $band 0.6]
    if {![llength $pair]} {
        set pair [lindex [::bench::measure $current [list [list $band 0.6]]] 0]
    }
    set final [lindex $pair 1]

    set density [::bench::noise_density $codes]

    # supply step with white noise of that density
    set body "[::bench::fixture step $codes][::bench::noise_source $density $sample_time]"
    set full [file join $::env(SIGNOFF_DIR) runs startup_full.dat]
    set control "save v(xdut.outp) v(xdut.outn)
tran $step $stop 0 $step
let vd = v(xdut.outp)-v(xdut.outn)
meas tran trise when vd=[expr {0.9 * $final}] cross=1
let t90 = trise
print t90
set wr_singlescale
set wr_vecnames
wrdata $full vd
"
    set text [::spice::run [::bench::deck startup_wave $body $control]]
    set t90 [::spice::take $text t90]
    incr ::bench::point_count

    set dir $::env(SIGNOFF_DIR)
    ::bench::write_file [file join $dir startup.dat] [string trimright [envelope [read_columns $full] $period]]
    ::bench::write_file [file join $dir startup_marks.dat] "# t90_ns final_v\n[format {%.4f %.4f} [expr {$t90 * 1e9}] $final]"

    ::bench::figure t90_ns [expr {$t90 * 1e9}]
    ::bench::figure final_swing_v $final
    ::bench::figure supply_v [::bench::vdd]
    ::bench::figure trim_band $band
    ::bench::figure trim_current $current
    ::bench::finish
}
