#!/usr/bin/env tclsh
# Unit tests of the bench library's netlist edits (benches/vco_bench.tcl)
package require Tcl 8.6
package require tcltest

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches vco_bench.tcl]
tcltest::configure -verbose {pass body error}

proc readText {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set vco [readText [file join $here .. cells vco.spice]]
set ports [dict get [::spice::subcircuits [readText [file join $here .. cells vco_macro.spice]]] vco_macro ports]

# lines of an edited top level that start with a name, lower case
proc linesOf {text pattern} {
    set found {}
    foreach line [split [string tolower $text] \n] {
        if {[string match $pattern [string trim $line]]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

tcltest::test tail_off "tail off opens the macro's tail pin and keeps the coils' point on 1 Gohm" -body {
    set text [::bench::without_coil $vco off $ports]
    list [linesOf $text xmacro*] [linesOf $text xsource*] [linesOf $text rtailopen*] [linesOf $text xtank*] [linesOf $text lfeed*]
} -result {{{xmacro vdd vss iref vtune band0 band1 band2 cur0 cur1 cur2 cur3 lop lon outp outn srcp srcn tail_open vco_macro}} {{xsourcep srcp tail source_coil} {xsourcen srcn tail source_coil}} {{rtailopen tail vss 1g}} {} {{lfeedp vdd outp 1} {lfeedn vdd outn 1}}}

tcltest::test tail_on "tail on leaves the macro's pins alone" -body {
    set text [::bench::without_coil $vco on {}]
    list [linesOf $text xmacro*] [linesOf $text rtailopen*] [linesOf $text xtank*]
} -result {{{xmacro vdd vss iref vtune band0 band1 band2 cur0 cur1 cur2 cur3 lop lon outp outn srcp srcn tail vco_macro}} {} {}}

tcltest::test tail_off_by_port_place "the tail pin is found by its place among the macro's ports" -body {
    set text [::bench::without_coil "Xmacro a tl b vco_macro\nXs1 s1 tl source_coil\n" off {x tail y}]
    linesOf $text xmacro*
} -result {{xmacro a tail_open b vco_macro}}

tcltest::test tail_off_no_macro "tail off with no Xmacro line (the old top level) is an error" -body {
    ::bench::without_coil "Xcore outp outn srcp srcn vtune vbias vvar0 vvar1 vvar2 vss vco_core\nXdac tail vbn cur0 cur1 cur2 cur3 vdd vss current_dac\nXsourcep srcp tail source_coil\n" off $ports
} -returnCodes error -result {bench: cells/vco.spice has 0 Xmacro lines, expected one to open the tail from}

tcltest::test tail_off_no_port "tail off when the macro has no tail port is an error" -body {
    ::bench::without_coil $vco off [lreplace $ports end end tail_in]
} -returnCodes error -match glob -result {bench: the macro's ports (*) have no tail, so the tail can't be opened}

tcltest::test tail_off_short_line "an Xmacro line with fewer nets than the macro's ports is an error" -body {
    ::bench::without_coil "Xmacro vdd vss tail vco_macro\nXsourcep srcp tail source_coil\n" off $ports
} -returnCodes error -match glob -result {bench: the Xmacro line has 3 nets for the macro's 18 ports*}

tcltest::test tail_off_no_coil "a tail pin whose net reaches no coil is an error" -body {
    ::bench::without_coil [string map {"srcp tail source_coil" "srcp common source_coil" "srcn tail source_coil" "srcn common source_coil"} $vco] off $ports
} -returnCodes error -result {bench: the macro's tail net 'tail' reaches no source coil or other instance, so opening it changes nothing}

tcltest::test tail_bad_mode "a tail neither on nor off is an error" -body {
    ::bench::without_coil $vco half $ports
} -returnCodes error -result {bench: tail 'half' is neither on nor off}

set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
