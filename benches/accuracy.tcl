# Step and length check of the frequency points, and the amplitude's settling after the kick
source [file join [file dirname [info script]] vco_bench.tcl]

set band 4
set codes {0 8}
set long [expr {2 * $::bench::stop}]
set span 2e-9

# swing in 2 ns windows over a long point, and when it stays within 1% of the last
proc settling {band current} {
    set windows [expr {int(round($::long / $::span))}]
    set control [::bench::settings $band $current 0.6]
    append control "save v(xdut.outp) v(xdut.outn)\n"
    append control "tran $::bench::step $::long 0 $::bench::step\n"
    append control "let vd = v(xdut.outp)-v(xdut.outn)\n"
    for {set window 1} {$window < $windows} {incr window} {
        set from [expr {$window * $::span}]
        set to [expr {$from + $::span}]
        append control "meas tran high$window max vd from=$from to=$to\n"
        append control "meas tran low$window min vd from=$from to=$to\n"
        append control "let envelope = (high$window-low$window)/2\nprint envelope\n"
    }
    set path [::bench::deck settle_c$current "[::bench::fixture][::bench::kick]" $control]
    set envelope [::spice::take [::spice::run $path] envelope [expr {$windows - 1}]]
    incr ::bench::point_count
    set final [lindex $envelope end]
    set settled $::span
    for {set window 1} {$window < $windows} {incr window} {
        if {abs([lindex $envelope [expr {$window - 1}]] - $final) > 0.01 * $final} {
            set settled [expr {($window + 1) * $::span}]
        }
    }
    return $settled
}

proc frequency {name band current} {
    return [lindex [dict get [::bench::run_points $name [list [list $band $current 0.6]] {}] freq] 0]
}

::bench::main {
    ::bench::setup
    set step $::bench::step
    set stop $::bench::stop
    foreach code $codes {
        set settle [settling $band $code]
        set base [frequency base_c$code $band $code]

        set ::bench::step [expr {$step / 2}]
        set fine [frequency half_step_c$code $band $code]
        set ::bench::step $step

        set ::bench::stop [expr {2 * $stop}]
        set longer [frequency double_length_c$code $band $code]
        set ::bench::stop $stop

        ::bench::figure settle_c${code}_ns [expr {$settle * 1e9}]
        ::bench::figure f_c${code}_mhz [expr {$base / 1e6}]
        ::bench::figure f_half_step_c${code}_mhz [expr {$fine / 1e6}]
        ::bench::figure f_double_length_c${code}_mhz [expr {$longer / 1e6}]
        ::bench::figure step_shift_c${code}_pct [expr {abs($base - $fine) / $fine * 100}]
        ::bench::figure length_shift_c${code}_pct [expr {abs($base - $longer) / $longer * 100}]
    }
    ::bench::finish
}
