# Phase noise at 1 MHz, a Leeson-type estimate from .noise at the operating point
source [file join [file dirname [info script]] vco_bench.tcl]
package require vco_negres

set offset 1e6
set f0 4.87e9

::bench::main {
    set condition [::bench::setup]
    set dir [file join [dict get $condition dir] runs]
    set band 3
    set code 8
    set codes [::bench::code_values $band $code 0.6]

    # tank inductance across the drains, from the coil cell
    set coil [::bench::write_file [file join $dir coil.cir] "Xtank outp outn vdd tank_coil\nVdd vdd 0 0\n"]
    lassign [::negres::impedance $coil outp outn -include [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)] -dir $dir -name coil] rcoil xcoil
    set omega [expr {2 * acos(-1) * $f0}]
    set inductance [expr {$xcoil / $omega}]
    set capacitance [expr {1.0 / ($omega * $omega * $inductance)}]

    # noise current density across the drains
    set control "noise v(xdut.outp,xdut.outn) Iprobe lin 1 $f0 $f0\nsetplot noise1\nlet density = inoise_spectrum\nprint density\n"
    set body "[::bench::fixture dc $codes]\nIprobe xdut.outp xdut.outn dc 0 ac 1\n"
    set density [lindex [::spice::take [::spice::run [::bench::deck noise $body $control]] density] 0]

    # swing at the same codes
    set swing [lindex [dict get [::bench::run_points swing [list [list $band $code 0.6]] swing] swing] 0]

    # tank voltage noise at the offset, half of it as phase noise
    set impedance [expr {1.0 / (2 * $capacitance * 2 * acos(-1) * $offset)}]
    set ratio [expr {$density * $density * $impedance * $impedance / ($swing * $swing)}]
    ::bench::figure pn_1mhz_dbc [expr {10 * log10($ratio)}]
    ::bench::figure noise_density_pa [expr {$density * 1e12}]
    ::bench::figure tank_c_diff_ff [expr {$capacitance * 1e15}]
    ::bench::figure swing_v $swing
    ::bench::finish
}
