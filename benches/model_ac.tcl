# Small-signal resonance across the drains, model against transistors, beside the model row's frequencies
source [file join [file dirname [info script]] vco_bench.tcl]
source [file join $::bench::root model characterise.tcl]
source [file join $::bench::root model run.tcl]

set sweep {1101 4.4e9 6.6e9}

# Resonance is read where Im(Z) across the drains crosses zero, with 1 A of
# AC into one drain. With the tail on, Re(Y) is negative, but Im(Z) still
# changes sign exactly where Im(Y) does.
proc resonance_control {plus minus} {
    return "ac lin $::sweep
let zim = imag(v($plus)-v($minus))
meas ac crossing when zim=0 cross=1
let resonance = crossing
print resonance
"
}

# The model's own deck from run_model, kick taken out and an AC probe on
# every instance
proc model_resonances {} {
    set handle [open [file join $::env(SIGNOFF_DIR) runs model.sp]]
    set text [read $handle]
    close $handle
    set body {}
    set netlist [string range $text 0 [expr {[string first .control $text] - 1}]]
    foreach line [lrange [split $netlist \n] 1 end] {
        if {![regexp -nocase {^\s*ikick} $line]} {
            lappend body $line
        }
    }
    set control ""
    foreach band $::model::bands {
        lappend body "Iprobe$band outn$band outp$band dc 0 ac 1"
        append control [resonance_control outp$band outn$band]
    }
    incr ::bench::decks
    set path [::bench::write_file [file join $::env(SIGNOFF_DIR) runs model_ac.sp] \
        "* model_ac, every band at $::env(SIGNOFF_CORNER)\n[join $body \n]\n.control\nset num_threads=1\n$control.endc\n.end"]
    return [::spice::take [::spice::run $path] resonance [llength $::model::bands]]
}

# The whole circuit with its tank coil, one AC sweep at each band
proc transistor_resonances {} {
    set control ""
    foreach band $::model::bands {
        append control [::bench::settings $band $::model::code $::model::tune]
        append control [resonance_control xdut.outp xdut.outn]
        append control "destroy all\n"
    }
    set body "[::bench::fixture]\nIprobe xdut.outn xdut.outp dc 0 ac 1\n"
    set text [::spice::run [::bench::deck transistor_ac $body $control]]
    ::bench::incr_points [llength $::model::bands]
    return [::spice::take $text resonance [llength $::model::bands]]
}

::bench::main {
    ::bench::setup
    ::model::extract

    set modelled [::model::run_model]
    set measured [::bench::measure $::model::code [lmap band $::model::bands {list $band $::model::tune}]]
    set modelResonances [model_resonances]
    set transistorResonances [transistor_resonances]

    # A frequency error of e is a capacitance of about 2e of the tank's own
    # on each side, which the coil half sets at the resonance.
    set worst 0
    foreach band $::model::bands model $modelled transistor $measured \
            modelResonance $modelResonances transistorResonance $transistorResonances {
        set modelFreq [lindex $model 0]
        set freq [lindex $transistor 0]
        set error [expr {($modelResonance - $transistorResonance) / $transistorResonance * 100}]
        set largeError [expr {($modelFreq - $freq) / $freq * 100}]
        set worst [expr {max($worst, abs($error))}]
        set omega [expr {2 * acos(-1) * $transistorResonance}]
        set side [expr {1 / ($omega * $omega * [::model::value l_tank])}]
        set missing [expr {2 * $error / 100 * $side}]
        ::bench::figure ss_resonance_model_band${band}_mhz [expr {$modelResonance / 1e6}]
        ::bench::figure ss_resonance_transistor_band${band}_mhz [expr {$transistorResonance / 1e6}]
        ::bench::figure ss_error_band${band}_pct $error
        ::bench::figure ss_missing_band${band}_ff [expr {$missing * 1e15}]
        ::bench::figure model_band${band}_mhz [expr {$modelFreq / 1e6}]
        ::bench::figure transistor_band${band}_mhz [expr {$freq / 1e6}]
        ::bench::figure ls_error_band${band}_pct $largeError
        ::bench::log [format "band %d: resonance model %.2f MHz, transistors %.2f MHz, error %+.3f%% (%.2f fF a side); oscillation error %+.3f%%" \
            $band [expr {$modelResonance / 1e6}] [expr {$transistorResonance / 1e6}] $error [expr {$missing * 1e15}] $largeError]
    }
    ::bench::figure ss_error_pct $worst
    ::bench::finish
}
