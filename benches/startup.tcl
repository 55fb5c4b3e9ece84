# Start-up row: trim, then a supply step with seeded noise at the drains
source [file join [file dirname [info script]] vco_bench.tcl]
package require vco_envelope

set stop 80e-9
set step 7e-12
set sample_time 10e-12
set kick_stop 5e-9

::bench::main {
    ::bench::setup
    set trim [::bench::trim]
    set band [dict get $trim band]
    set current [dict get $trim current]
    set codes [::bench::code_values $band $current 0.6]

    # Final swing from the kicked-tank point at the same codes, which starts
    # from the settled operating point and runs 50 ns. The supply-step run
    # can't give it cheaply, because its envelope still creeps up with the
    # bias and tail after 80 ns.
    set pair [::bench::known $trim $current $band 0.6]
    if {![llength $pair]} {
        set pair [lindex [::bench::measure $current [list [list $band 0.6]]] 0]
    }
    set final [lindex $pair 1]
    if {!($final > 0.05)} {
        error "startup: the settled swing at band $band, code $current is $final V, so the core does not oscillate"
    }

    # supply step
    set density [::bench::noise_density $codes]
    set body "[::bench::fixture step $codes][::bench::noise_source $density $sample_time]"
    set window [expr {$stop - 10 / 4.87e9}]
    set level [expr {0.9 * $final}]
    # The tail current is the two source coils' sum. It carries ripple at
    # twice the tank frequency, so its final value is the mean of the last
    # ten cycles and its time is the first crossing of 90% of that.
    set control "save v(xdut.outp) v(xdut.outn) l.xdut.xsourcep.l1#branch l.xdut.xsourcen.l1#branch
tran $step $stop 0 $step
let vd = v(xdut.outp)-v(xdut.outn)
meas tran vhigh max vd from=$window to=$stop
meas tran vlow min vd from=$window to=$stop
let end_swing = (vhigh-vlow)/2
meas tran trise when vd=$level cross=1
let t90 = trise
let tail = l.xdut.xsourcep.l1#branch+l.xdut.xsourcen.l1#branch
meas tran tail_mean avg tail from=$window to=$stop
let tail_final = tail_mean
let tail_level = 0.9*tail_mean
meas tran tail_rise when tail=tail_level cross=1
let tail_t90 = tail_rise
print end_swing
print t90
print tail_final
print tail_t90
"
    set text [::spice::run [::bench::deck startup $body $control]]
    lassign [::spice::take $text {end_swing t90 tail_final tail_t90}] end_swing t90 tail_final tail_t90
    incr ::bench::point_count

    # small-signal growth from the settled operating point, 1 mV kick
    set body "[::bench::fixture dc $codes]\n* 1 mV differential kick\nIkick xdut.outp xdut.outn PULSE(0 20u 20p 1p 1p 10p 1)\n"
    set waveform [file join $::env(SIGNOFF_DIR) runs kick.dat]
    set control "save v(xdut.outp) v(xdut.outn)
tran $step $kick_stop 0 $step
let vd = v(xdut.outp)-v(xdut.outn)
set wr_singlescale
wrdata $waveform vd
"
    ::spice::run [::bench::deck kick $body $control]
    incr ::bench::point_count
    lassign [::envelope::growth [::envelope::read_wrdata $waveform] 3e-3 0.1] rate peaks

    # the same growth from negres, (gross - loss)/(2 C), C from the coil's resonance
    set omega [expr {2 * acos(-1) * 4.87e9}]
    lassign [::bench::coil] gcoil inductance
    set goff [::bench::conductance [::bench::across kick_passive $codes off]]
    set gon [::bench::conductance [::bench::across kick_active $codes on]]
    set gross [expr {$goff - $gon}]
    set loss [expr {$goff + $gcoil}]
    set capacitance [expr {1.0 / ($omega * $omega * $inductance)}]
    set predicted [expr {($gross - $loss) / (2 * $capacitance)}]
    if {!($predicted > 0)} {
        error "startup: negres gives no net gain at band $band, code $current (gross [expr {$gross * 1e3}] mS, loss [expr {$loss * 1e3}] mS)"
    }
    ::bench::log [format "envelope: %.4g /ns over %d half-cycle peaks, negres %.4g /ns (gross %.3f mS, loss %.3f mS, C %.1f fF)" \
        [expr {$rate / 1e9}] $peaks [expr {$predicted / 1e9}] [expr {$gross * 1e3}] [expr {$loss * 1e3}] [expr {$capacitance * 1e15}]]

    ::bench::figure t90_ns [expr {$t90 * 1e9}]
    ::bench::figure tail_t90_ns [expr {$tail_t90 * 1e9}]
    ::bench::figure tail_final_ma [expr {$tail_final * 1e3}]
    ::bench::figure final_swing_v $final
    ::bench::figure end_swing_v $end_swing
    ::bench::figure end_over_final [expr {$end_swing / $final}]
    ::bench::figure growth_per_ns [expr {$rate / 1e9}]
    ::bench::figure growth_negres_per_ns [expr {$predicted / 1e9}]
    ::bench::figure growth_ratio [expr {$rate / $predicted}]
    ::bench::figure noise_density_pa [expr {$density * 1e12}]
    ::bench::figure trim_band $band
    ::bench::figure trim_current $current
    ::bench::finish
}
