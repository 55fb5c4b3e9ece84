# Start-up row: trim, then a supply step with seeded noise at the drains
source [file join [file dirname [info script]] vco_bench.tcl]

set stop 80e-9
set step 7e-12
set sample_time 10e-12

::bench::main {
    ::bench::setup
    set trim [::bench::trim]
    set band [dict get $trim band]
    set current [dict get $trim current]
    set codes [::bench::code_values $band $current 0.6]

    set density [::bench::noise_density $codes]

    set body "[::bench::fixture step $codes][::bench::noise_source $density $sample_time]"
    set window [expr {$stop - 10 / 4.87e9}]
    set control "save v(xdut.outp) v(xdut.outn)
tran $step $stop 0 $step
let vd = v(xdut.outp)-v(xdut.outn)
meas tran vhigh max vd from=$window to=$stop
meas tran vlow min vd from=$window to=$stop
let final = (vhigh-vlow)/2
let level = 0.9*final
meas tran trise when vd=\$&level cross=1
let t90 = trise
print final
print t90
"
    set text [::spice::run [::bench::deck startup $body $control]]
    lassign [::spice::take $text {final t90}] final t90
    incr ::bench::point_count

    ::bench::figure t90_ns [expr {$t90 * 1e9}]
    ::bench::figure final_swing_v $final
    ::bench::figure noise_density_pa [expr {$density * 1e12}]
    ::bench::figure trim_band $band
    ::bench::figure trim_current $current
    ::bench::finish
}
