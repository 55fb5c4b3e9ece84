# Model row: the Verilog-A tank from block simulations against the transistors
source [file join [file dirname [info script]] vco_bench.tcl]
source [file join $::bench::root model characterise.tcl]
source [file join $::bench::root model run.tcl]

::bench::main {
    ::bench::setup
    ::model::extract

    # model and transistors at every band
    set modelled [::model::run_model]
    set measured [::bench::measure $::model::code [lmap band $::model::bands {list $band $::model::tune}]]
    set worst 0
    foreach band $::model::bands model $modelled transistor $measured {
        lassign $model modelFreq modelSwing
        lassign $transistor freq swing
        set error [expr {abs($modelFreq - $freq) / $freq * 100}]
        set worst [expr {max($worst, $error)}]
        ::bench::figure error_band${band}_pct $error
        ::bench::figure model_band${band}_mhz [expr {$modelFreq / 1e6}]
        ::bench::figure transistor_band${band}_mhz [expr {$freq / 1e6}]
        ::bench::log [format "band %d: model %.2f MHz %.3f V, transistors %.2f MHz %.3f V, error %.3f%%" \
            $band [expr {$modelFreq / 1e6}] $modelSwing [expr {$freq / 1e6}] $swing $error]
    }
    ::bench::figure freq_error_pct $worst
    ::bench::finish
}
