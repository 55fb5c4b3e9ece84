# Tuning curves of every band on the Verilog-A model, for make records
source [file join [file dirname [info script]] vco_bench.tcl]
source [file join $::bench::root model characterise.tcl]
source [file join $::bench::root model run.tcl]

namespace eval ::records {
    variable target 4.87e9
    variable tunes [::model::grid 0.2 1.0 0.05]
    variable marks {0.2 0.6 1.0}
}

# Tune voltage where a curve of {vtune freq swing} rows crosses the target,
# by linear interpolation, or empty
proc ::records::crossing {curve} {
    variable target
    foreach low [lrange $curve 0 end-1] high [lrange $curve 1 end] {
        lassign $low lowTune lowFreq
        lassign $high highTune highFreq
        if {($lowFreq - $target) * ($highFreq - $target) <= 0 && $lowFreq != $highFreq} {
            return [expr {$lowTune + ($target - $lowFreq) / ($highFreq - $lowFreq) * ($highTune - $lowTune)}]
        }
    }
    return {}
}

proc ::records::at {curve tune} {
    foreach row $curve {
        if {abs([lindex $row 0] - $tune) < 1e-6} {
            return [lindex $row 1]
        }
    }
    error "records: no point at $tune V"
}

::bench::main {
    ::bench::setup
    ::model::extract
    set runs [file join $::env(SIGNOFF_DIR) runs]

    # one model deck a tune voltage, every band in it
    set curves [dict create]
    foreach tune $::records::tunes {
        set ::model::tune $tune
        set results [::model::run_model]
        set label [format %.2f $tune]
        foreach kind {sp log} {
            file rename -force [file join $runs model.$kind] [file join $runs model_$label.$kind]
        }
        foreach band $::model::bands result $results {
            dict lappend curves $band [list $tune {*}$result]
        }
    }
    set ::model::tune 0.6

    # curves for the report, one block a band
    set text "# corner $::env(SIGNOFF_CORNER)\n# process $::env(SIGNOFF_PROCESS)\n"
    append text "# vdd $::env(SIGNOFF_VDD)\n# temp $::env(SIGNOFF_TEMP)\n# code $::model::code\n"
    append text "# band vtune_v freq_mhz swing_v\n"
    dict for {band curve} $curves {
        foreach row $curve {
            lassign $row tune freq swing
            append text [format "%d %.2f %.3f %.4f\n" $band $tune [expr {$freq / 1e6}] $swing]
        }
        append text "\n\n"
    }
    ::bench::write_file [file join $::env(SIGNOFF_DIR) records.dat] [string trimright $text]

    # frequencies at the marks, and where each band meets 4.87 GHz
    set chosen {}
    dict for {band curve} $curves {
        foreach mark $::records::marks {
            set name [string map {. {}} [format %.1f $mark]]
            ::bench::figure band${band}_f${name}_mhz [expr {[::records::at $curve $mark] / 1e6}]
        }
        set lock [::records::crossing $curve]
        if {$lock eq ""} {
            ::bench::log "band $band: 4.87 GHz is outside 0.2 to 1.0 V"
            continue
        }
        ::bench::figure band${band}_lock_v $lock
        if {$chosen eq "" || abs($lock - 0.6) < abs([lindex $chosen 1] - 0.6)} {
            set chosen [list $band $lock]
        }
    }
    ::bench::figure covered [expr {$chosen ne ""}]
    if {$chosen ne ""} {
        ::bench::figure nearest_band [lindex $chosen 0]
        ::bench::figure nearest_lock_v [lindex $chosen 1]
    }
    ::bench::finish
}
