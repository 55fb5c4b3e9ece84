#!/usr/bin/env tclsh
# Unit tests of the loss partition and the noise parts
package require Tcl 8.6
package require tcltest

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. measure]
package require vco_loss

set cases [file join $here cases loss]
set cells [file join $here .. cells]
set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set run [file join $scratch loss.[pid]]
file mkdir $run
tcltest::configure -verbose {pass body error}

set omega [expr {2 * acos(-1) * 4.87e9}]

proc within {expected fraction actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= $fraction * abs($expected)}
}

proc note {name text} {
    puts "  $name: $text"
}

# Shares by element, cell/name for a line inside a cell
proc shares {netlist plus minus args} {
    global cases run
    set found [loss::partition [file join $cases $netlist] $plus $minus -dir $run -name [file rootname $netlist] {*}$args]
    set result [dict create port [dict get $found conductance]]
    foreach element [dict get $found elements] {
        set key [dict get $element name]
        if {[dict get $element cell] ne ""} {
            set key [dict get $element cell]/$key
        }
        dict set result $key [dict get $element share]
    }
    return $result
}

proc readText {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# parallel resistors
tcltest::test parallel "1 kohm and 3 kohm across the port take 1 mS and 0.333 mS" -body {
    set found [shares parallel.sp top 0]
    note parallel $found
    list [within 1e-3 0.01 [dict get $found r1]] [within [expr {1 / 3e3}] 0.01 [dict get $found r2]] [dict exists $found c1]
} -result {1 1 0}

tcltest::test parallel_swapped "the same resistors in the other order keep their own shares" -body {
    set found [shares parallel_swapped.sp top 0]
    note parallel_swapped $found
    list [within [expr {1 / 3e3}] 0.01 [dict get $found r1]] [within 1e-3 0.01 [dict get $found r2]]
} -result {1 1}

tcltest::test parallel_sum "the shares add to Re(Y) of the port" -body {
    set found [shares parallel.sp top 0]
    within [dict get $found port] 1e-6 [expr {[dict get $found r1] + [dict get $found r2]}]
} -result 1

tcltest::test parallel_not_scaled "a share is not twice, half or minus its value" -body {
    set value [dict get [shares parallel.sp top 0] r1]
    list [within 2e-3 0.01 $value] [within 0.5e-3 0.01 $value] [within -1e-3 0.01 $value]
} -result {0 0 0}

# series RC beside a resistor
tcltest::test rc "200 ohm in series with 0.2 pF takes Re(1/Z) of its branch" -body {
    set reactance [expr {1.0 / ($omega * 0.2e-12)}]
    set expected [expr {200.0 / (200.0 * 200.0 + $reactance * $reactance)}]
    set found [shares rc.sp top 0]
    note rc "rs [dict get $found rs] S, expected $expected S; rp [dict get $found rp] S, expected 0.5 mS"
    list [within $expected 0.01 [dict get $found rs]] [within 0.5e-3 0.01 [dict get $found rp]]
} -result {1 1}

# 1 A into p and out of n sees 1.11 kohm, and the 1 kohm and 4 kohm to
# ground carry the same current, so they take 40 uS and 160 uS.
tcltest::test differential "a cell taken apart and a cell at its pins, on a floating port" -body {
    set found [shares differential.sp p n -inside pair]
    note differential $found
    list [within 40e-6 0.01 [dict get $found pair/ra]] [within 160e-6 0.01 [dict get $found pair/rb]] \
        [within 0.5e-3 0.01 [dict get $found pair/rab]] [within 0.2e-3 0.01 [dict get $found xleg]] \
        [dict exists $found xpair] [within 0.9e-3 0.01 [dict get $found port]]
} -result {1 1 1 1 0 1}

# grouping
# 1 A into p and out of n sees 1 kohm: the pair's 5 kohm chain (40 uS and
# 160 uS) and 2 kohm, the leg's 5 kohm and the module's own 10 kohm.
tcltest::test nested "a cell taken apart one level down, the cell above it taken apart too" -body {
    set found [shares nested.sp p n -inside pair]
    note nested $found
    list [within 40e-6 0.01 [dict get $found pair/ra]] [within 160e-6 0.01 [dict get $found pair/rb]] \
        [within 0.5e-3 0.01 [dict get $found pair/rab]] [within 0.2e-3 0.01 [dict get $found module/xleg]] \
        [within 0.1e-3 0.01 [dict get $found module/rm]] [dict exists $found xmod] [dict exists $found module/xpair] \
        [within 1e-3 0.01 [dict get $found port]]
} -result {1 1 1 1 1 0 0 1}

tcltest::test nested_twice "a cell to take apart under a cell with two instances is an error" -body {
    shares nested_twice.sp p n -inside pair
} -returnCodes error -match glob -result {loss: cell 'pair' has 2 instances (xmod1.xpair, xmod2.xpair) in *, expected one}

tcltest::test group_sums "groups add the shares of their elements" -body {
    set found [loss::partition [file join $cases differential.sp] p n -inside pair -dir $run -name group_sums]
    set sums [loss::group [dict get $found elements] {apply {{element} {
        expr {[dict get $element cell] eq "pair" ? "pair" : "leg"}
    }}} {pair leg}]
    list [within 0.7e-3 0.01 [dict get $sums pair]] [within 0.2e-3 0.01 [dict get $sums leg]]
} -result {1 1}

tcltest::test group_empty "a group with no element is an error" -body {
    set found [loss::partition [file join $cases differential.sp] p n -inside pair -dir $run -name group_empty]
    loss::group [dict get $found elements] {apply {{element} {return pair}}} {pair leg}
} -returnCodes error -result {loss: group 'leg' has no element}

tcltest::test group_unknown "an element outside the groups is an error" -body {
    set found [loss::partition [file join $cases parallel.sp] top 0 -dir $run -name group_unknown]
    loss::group [dict get $found elements] {apply {{element} {dict get $element name}}} {r1}
} -returnCodes error -match glob -result {loss: element 'r2' falls in group 'r2'*}

# VCO groups
proc groupsOf {text cell sections} {
    set result {}
    foreach element [loss::elements $text $cell] {
        if {[dict get $element kind] in {x r} && [dict get $element model] ni {vco_core vco_macro}} {
            lappend result [dict get $element name] [loss::vco_group $sections $element]
        }
    }
    return $result
}

tcltest::test vco_group_extracted "extracted core lines by their nets" -body {
    groupsOf [readText [file join $cases core_extracted.spice]] vco_core {xsp0 xsn0}
} -result {x1 varactor x2 core_pair x3 varactor x4 varactor x5 gate_feed x6 rest x7 rest}

tcltest::test vco_group_schematic "schematic core lines, sections by instance" -body {
    groupsOf [readText [file join $cells vco_core.spice]] vco_core {}
} -result {xm1p core_pair xm1n core_pair xc1p rest xc1n rest xccp rest xccn rest xrgp gate_feed xrgn gate_feed xsp0 varactor xsp1 varactor xsp2 varactor xsn0 varactor xsn1 varactor xsn2 varactor}

tcltest::test vco_group_top "coils at the top level and blocks in the macro by cell, the divider gates by the LO nets, the macro and core left out" -body {
    set result [groupsOf [readText [file join $cells vco.spice]] vco {}]
    lappend result {*}[groupsOf [readText [file join $cells vco_macro.spice]] vco_macro {}]
    set divider [dict create name xdividerp kind x cell "" nets {divider lop divider 0} model sky130_fd_pr__nfet_01v8]
    set supply [dict create name rsupply kind r cell "" nets {supply vdd} model ""]
    lappend result xdividerp [loss::vco_group {} $divider] rsupply [loss::vco_group {} $supply]
} -result {xtank tank_coil xsourcep source_coil xsourcen source_coil xbias bias xbank band_bank xdac dac xbuffer buffer xdividerp buffer rsupply rest}

tcltest::test vco_group_whole_core "a core instance that was not taken apart is an error" -body {
    loss::vco_group {} [dict create name xcore kind x cell "" nets {outp outn} model vco_core]
} -returnCodes error -result {loss: instance 'xcore' of vco_core is not taken apart}

tcltest::test vco_group_whole_macro "a macro instance that was not taken apart is an error" -body {
    loss::vco_group {} [dict create name xmacro kind x cell "" nets {vdd vss lop lon} model vco_macro]
} -returnCodes error -result {loss: instance 'xmacro' of vco_macro is not taken apart}

# noise parts
tcltest::test noise_pair "1 kohm and 3 kohm in parallel share the noise 75% to 25%" -body {
    set text [spice::run [file join $cases noise_pair.sp] [file join $run noise_pair.log]]
    set found [loss::noise_parts $text]
    set parts [dict get $found parts]
    set total [dict get $found total]
    note noise_pair "parts $parts, total $total V^2/Hz"
    list [lsort [dict keys $parts]] [within 0.75 0.001 [expr {[dict get $parts r1] / $total}]] \
        [within 0.25 0.001 [expr {[dict get $parts r.x1.r2] / $total}]] [within 1 1e-4 [dict get $found ratio]]
} -result {{r.x1.r2 r1} 1 1 1}

tcltest::test noise_owner "a device's owner follows its instance path" -body {
    set text [readText [file join $cases noise_pair.sp]]
    set levels [dict create "" [loss::elements $text] half [loss::elements $text half]]
    list [dict get [loss::owner r.x1.r2 $levels] name] [dict get [loss::owner r.x1.r2 $levels] cell] \
        [dict get [loss::owner r1 $levels] name]
} -result {r2 half r1}

tcltest::test noise_owner_unknown "a device with no line is an error" -body {
    set text [readText [file join $cases noise_pair.sp]]
    loss::owner r.x2.r2 [dict create "" [loss::elements $text] half [loss::elements $text half]]
} -returnCodes error -result {loss: device 'r.x2.r2' has no line 'x2' in the top level}

tcltest::test noise_no_parts "a noise output without device parts is an error" -body {
    loss::noise_parts "frequency = 1.0e+09\ninoise_spectrum = 4.7e-12\nonoise_spectrum = 3.5e-09\n"
} -returnCodes error -match glob -result {loss: no device parts *}

tcltest::test noise_no_total "a noise output without onoise_spectrum is an error" -body {
    loss::noise_parts "onoise_r1 = 3.0e-09\n"
} -returnCodes error -result {loss: no onoise_spectrum in the noise output}

# bad inputs
tcltest::test garbled_netlist "a resistor that lost a node is an error" -body {
    shares garbled.sp top 0
} -returnCodes error -match glob -result {loss: can't read the nodes and value of 'r2 top 3k'*}

tcltest::test unmeasured_element "an element whose power is not measured is an error" -body {
    shares behavioral.sp top 0
} -returnCodes error -match glob -result {loss: can't account for the power of 'b1' (type b)*}

tcltest::test second_drive "an AC source besides the port is an error" -body {
    shares driven.sp top 0
} -returnCodes error -result {loss: source 'vdrive' has an AC value; the port must be the only drive}

tcltest::test missing_netlist "a missing netlist is an error" -body {
    shares no_such_netlist.sp top 0
} -returnCodes error -match glob -result {loss: cannot read *no_such_netlist.sp*}

tcltest::test missing_include "a missing include is an error" -body {
    shares parallel.sp top 0 -include [list [file join $cases no_such_header.spice]]
} -returnCodes error -match glob -result {loss: cannot read *no_such_header.spice*}

tcltest::test missing_node "a port node that is not in the netlist is an error" -body {
    shares parallel.sp tpo 0
} -returnCodes error -match glob -result {loss: node 'tpo' is not on a top-level line of *}

tcltest::test inside_no_instance "a cell to take apart with no instance is an error" -body {
    shares parallel.sp top 0 -inside pair
} -returnCodes error -match glob -result {loss: cell 'pair' has no instance under the top level of *}

tcltest::test inside_undefined "a cell to take apart that is defined nowhere is an error" -body {
    shares undefined_cell.sp p n -inside pair
} -returnCodes error -match glob -result {loss: cell 'pair' is defined 0 times in *}

set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
if {$failed == 0} {
    file delete -force $run
} else {
    puts "run folder kept: $run"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
