# The Verilog-A tank at every band in one transient

# Every band at the tune voltage on the model, one instance each in one
# transient, frequency read as ::bench::point_control reads it
proc ::model::run_model {} {
    variable values
    variable bands
    variable tune
    set stop $::bench::stop
    set step $::bench::step
    set cycles $::bench::cycles
    set window [expr {$stop - ($cycles + 2) / 4.2e9}]
    set card ".model tank vco_tank"
    dict for {name value} $values {
        append card "\n+ $name=[format %.10g $value]"
    }
    set body "$card\n"
    set saved {}
    foreach band $bands {
        append body "
Vsupply$band supply$band 0 $::env(SIGNOFF_VDD)
Rsupply$band supply$band vdd$band 1
Vtune$band tune_source$band 0 $tune
Rtune$band tune_source$band vtune$band 1k
Ctune$band vtune$band 0 10p
Ntank$band outp$band outn$band vtune$band vdd$band 0 tank band=$band
Ikick$band outp$band outn$band PULSE(0 1m 50p 10p 10p 100p 1)
"
        lappend saved v(outp$band) v(outn$band)
    }
    set control "save [join $saved]\ntran $step $stop 0 $step\n"
    foreach band $bands {
        append control "let vd = v(outp$band)-v(outn$band)\n"
        append control "meas tran tfirst when vd=0 rise=1 td=$window\n"
        append control "meas tran tlast when vd=0 rise=[expr {$cycles + 1}] td=$window\n"
        append control "let warped = $cycles/(tlast-tfirst)\n"
        append control "let freq = tan(pi*warped*$step)/(pi*$step)\n"
        append control "meas tran vhigh max vd from=tfirst to=tlast\n"
        append control "meas tran vlow min vd from=tfirst to=tlast\n"
        append control "let swing = (vhigh-vlow)/2\n"
        append control "print freq swing\n"
    }
    incr ::bench::decks
    set path [file join $::env(SIGNOFF_DIR) runs model.sp]
    set handle [open $path w]
    puts $handle "* model, every band at $::env(SIGNOFF_CORNER)\n$body\n.control\nset num_threads=1\n$control\n.endc\n.end"
    close $handle
    set text [::spice::run $path]
    set count [llength $bands]
    return [lmap freq [::spice::take $text freq $count] swing [::spice::take $text swing $count] {list $freq $swing}]
}
