# LO and tank waveforms at the trimmed codes, by the lo bench's point, for the datasheet
source [file join [file dirname [info script]] vco_bench.tcl]

set periods 5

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
        error "lo_wave: $path holds no waveform"
    }
    return $rows
}

::bench::main {
    ::bench::setup
    set trim [::bench::trim]
    set band [dict get $trim band]
    set current [dict get $trim current]

    # the lo bench's centre point, with its waveforms written out
    set full [file join $::env(SIGNOFF_DIR) runs lo_full.dat]
    set control [::bench::point_control $band $current 0.6 {lo}]
    set write "set wr_singlescale\nset wr_vecnames\nwrdata $full vd vlo\n"
    if {[string first "destroy all\n" $control] < 0} {
        error "lo_wave: the point control has no end where the waveforms can be written"
    }
    set control [string map [list "destroy all\n" "${write}destroy all\n"] $control]
    set text [::spice::run [::bench::deck lo_wave "[::bench::fixture][::bench::kick]" $control]]
    lassign [::spice::take $text {freq swing lo}] freq swing lo
    incr ::bench::point_count

    # last few periods, time from the first row kept
    set rows [read_columns $full]
    set from [expr {[lindex $rows end 0] - $periods / $freq}]
    set data "# time_ps vtank_v vlo_v\n"
    set start {}
    foreach row $rows {
        lassign $row time tank output
        if {$time < $from} {
            continue
        }
        if {$start eq {}} {
            set start $time
        }
        append data [format "%.2f %.4f %.4f\n" [expr {($time - $start) * 1e12}] $tank $output]
    }
    ::bench::write_file [file join $::env(SIGNOFF_DIR) lo.dat] [string trimright $data]

    ::bench::figure vdiff_pk_v $lo
    ::bench::figure tank_swing_v $swing
    ::bench::figure f06_mhz [expr {$freq / 1e6}]
    ::bench::figure trim_band $band
    ::bench::figure trim_current $current
    ::bench::finish
}
