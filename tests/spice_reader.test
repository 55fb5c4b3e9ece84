# Unit tests of the netlist and wrdata readers
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set auto_path [linsert $auto_path 0 [file join $root lib]]
set loaded [expr {![catch {package require -exact vco_spice 1.0} loadMessage]}]
tcltest::testConstraint loaded $loaded
set cases [file join $root tests cases spice]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc top_cells {} {
    ::spice::subcircuits [::spice::netlist_text [case top.spice]]
}

# Includes

test reader-include-1 "nested includes are read in place, each relative to its own file" -constraints loaded -body {
    set text [::spice::netlist_text [case top.spice]]
    list [regexp -all {(?n)^\s*\.include} $text] [regexp -all {(?n)^\.subckt} $text] \
        [expr {[string first ".subckt load" $text] < [string first ".subckt pair" $text]}] \
        [expr {[string first ".subckt pair" $text] < [string first ".subckt top" $text]}]
} -result {0 3 1 1}

test reader-include-2 "a missing include is an error that names the file" -constraints loaded -body {
    ::spice::netlist_text [case missing_include.spice]
} -returnCodes error -match glob -result "spice: cannot read '*no_such_cells.spice'"

test reader-include-3 "a missing netlist is an error of the caller" -constraints loaded -body {
    ::spice::netlist_text [case no_such_netlist.spice] model
} -returnCodes error -match glob -result "model: cannot read '*no_such_netlist.spice'"

# Subcircuits

test reader-subckt-1 "every subcircuit with its ports, in lower case" -constraints loaded -body {
    set cells [top_cells]
    lmap name [lsort [dict keys $cells]] {list $name [dict get $cells $name ports]}
} -result {{load {p n well vdd}} {pair {outp outn tail vdd vss}} {top {a b vdd vss}}}

test reader-subckt-2 "continuation lines are joined and comments dropped" -constraints loaded -body {
    dict get [top_cells] pair lines
} -result {{xm1 outp outn tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2} {xm2 outn outp tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2} {xload outp outn well vdd load}}

test reader-subckt-3 "lines outside a subcircuit are left out" -constraints loaded -body {
    ::spice::subcircuits "* title\nR1 a b 1k\n.subckt one x\nC1 x 0 1f\n.ends\nR2 a b 2k"
} -result {one {ports x lines {{c1 x 0 1f}}}}

# Devices

test reader-devices-1 "devices are flattened through the included subcircuits" -constraints loaded -body {
    ::spice::devices [top_cells] top xtop [dict create 0 0 a a b b vdd vdd vss 0]
} -result {{xtop.xpair.xm1 {a b xtop.tail 0} sky130_fd_pr__nfet_01v8} {xtop.xpair.xm2 {b a xtop.tail 0} sky130_fd_pr__nfet_01v8} {xtop.xpair.xload.xv1 {a xtop.xpair.well} sky130_fd_pr__cap_var_lvt} {xtop.xpair.xload.xv2 {b xtop.xpair.well} sky130_fd_pr__cap_var_lvt} {xtop.xpair.xload.rwell {xtop.xpair.well vdd} 5k} {xtop.cwa {a 0} 2.5f} {xtop.cwb {b 0} 1.5f} {xtop.rtail {xtop.tail 0} 1k}}

test reader-devices-2 "an unknown subcircuit is an error" -constraints loaded -body {
    ::spice::devices [top_cells] no_such_cell x {}
} -returnCodes error -match glob -result "*no_such_cell*"

test reader-devices-3 "wire capacitors to vss add up by node" -constraints loaded -body {
    set found [dict create a 0 b 0]
    foreach words [dict get [top_cells] top lines] {
        lassign $words name a b value
        if {[string index $name 0] eq "c" && $b eq "vss"} {
            dict set found $a [expr {[dict get $found $a] + [::spice::number $value]}]
        }
    }
    list [expr {abs([dict get $found a] - 2.5e-15) < 1e-24}] [expr {abs([dict get $found b] - 1.5e-15) < 1e-24}]
} -result {1 1}

# Files written by wrdata

test reader-wrdata-1 "rows come back without their scale column" -constraints loaded -body {
    ::spice::wrdata_rows [case kept_good.txt] 2 2 model
} -result {{1.250000e-03 -2.000000e-04} {1.300000e-03 -2.100000e-04}}

test reader-wrdata-2 "a missing file is an error" -constraints loaded -body {
    ::spice::wrdata_rows [case no_such_rows.txt] 1 2 model
} -returnCodes error -match glob -result "model: cannot read '*no_such_rows.txt'"

foreach {name file count width message} {
    short-row kept_short_row.txt 2 2 "model: kept_short_row.txt has the row '*', expected 2 values"
    not-a-number kept_nan.txt 1 2 "model: kept_nan.txt holds 'nan'"
    garbled-number kept_garbled.txt 1 2 "model: kept_garbled.txt holds '1.25e-03x'"
    wrong-count kept_good.txt 3 2 "model: kept_good.txt holds 2 rows, expected 3"
    wrong-width kept_good.txt 2 3 "model: kept_good.txt has the row '*', expected 3 values"
} {
    test reader-wrdata-$name "$file is refused" -constraints loaded -body {
        ::spice::wrdata_rows [case $file] $count $width model
    } -returnCodes error -match glob -result $message
}

# Summary

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
if {!$loaded} {
    puts "package vco_spice did not load: $loadMessage"
}
tcltest::cleanupTests
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
