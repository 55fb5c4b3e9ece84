# Unit tests of the hierarchical macro netlist (views/hier_macro.tcl)
#
# The cases in tests/cases/hier are a tiny macro (tiny.spice) of two small
# blocks (blocks/blka, blocks/blkb) and its flat extraction by hand
# (flat.spice). The blocks' own capacitors, mapped onto the top nets
# (Xa: in -> inp, out -> outn; Xb: x -> outn, y -> outp), in fF:
#
#   Xa: inp-outn 2, inp-vss 3, outn-vss 2; to its inner nodes: inp 1,
#       outn 0.5, vss 4; among them 0.2
#   Xb: outn-outp 1, outn-vss 2, outp-vss 1.5; to its inner node: outn 0.3,
#       vss 1
#
# and the flat extraction's, in fF:
#
#   inp-outn 2.4, inp-vss 4, outn-vss 7, outn-outp 1.25, outp-vss 2,
#   inp-outp 0.1; to xa_mid: inp 1, outn 0.7, vss 3.9; xa_mid to Xa's
#   other inner node 0.25; to Xb's inner node: outn 0.3, vss 1, outp 0.15,
#   inp 0.05
#
# so that the top's own capacitors are, in fF:
#
#   inp-outn  2.4 - 2                         = 0.4
#   inp-outp  0.1                              = 0.1
#   inp-vss   4 - 3 + (1 - 1) + 0.05           = 1.05   (0.05 into Xb, which inp is no port of)
#   outn-outp 1.25 - 1                         = 0.25
#   outn-vss  7 - 2 - 2 + (0.7 - 0.5) + (0.3 - 0.3) = 3.2
#   outp-vss  2 - 1.5 + 0.15                   = 0.65   (0.15 into Xb's inner node from its port y)
#
# and the wiring of each net (flat total minus the blocks' own totals on
# it): inp 7.55 - 6 = 1.55, outn 11.65 - 7.8 = 3.85, outp 3.5 - 2.5 = 1.
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root views hier_macro.tcl]
set cases [file join $root tests cases hier]

proc case {name} {
    global cases
    return [file join $cases $name]
}

# {exit status, stdout, stderr} of the script
proc hier {flat {schematic tiny.spice} {blocks blocks} args} {
    global script
    set output [file normalize [file join [tcltest::temporaryDirectory] hier_output.txt]]
    set errors [file normalize [file join [tcltest::temporaryDirectory] hier_errors.txt]]
    set status 0
    if {[catch {exec tclsh $script {*}$args [case $flat] [case $schematic] [case $blocks] > $output 2> $errors} message options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} {
            set status -1
        }
    }
    set texts {}
    foreach path [list $output $errors] {
        set handle [open $path]
        lappend texts [string trimright [read $handle] \n]
        close $handle
        file delete $path
    }
    return [list $status {*}$texts]
}

# A written file of text, for cases made on the fly
proc written {name text} {
    set path [file normalize [file join [tcltest::temporaryDirectory] $name]]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

proc flat_text {} {
    set handle [open [case flat.spice]]
    set text [read $handle]
    close $handle
    return $text
}

# The macro's capacitors in fF as {a b value} sorted, with the pair in name order
proc top_caps {text} {
    set found {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt tiny } $line]} {set inside 1}
        if {[regexp {^\.ends tiny} $line]} {set inside 0}
        if {$inside && [regexp {^C\S+\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> a b value]} {
            lappend found [list {*}[lsort [list $a $b]] [format %.4g [expr {$value * 1e15}]]]
        }
    }
    return [lsort $found]
}

# A hierarchical netlist flattened: {pairs totals devices}, pairs and
# totals in fF keyed by top-net pair and top net, the inner nodes of an
# instance prefixed with it; devices the total m of each model
proc flattened {text} {
    set circuits [dict create]
    set inside ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index $line 0] eq "*"} continue
        if {[lindex $words 0] eq ".subckt"} {
            set inside [lindex $words 1]
            dict set circuits $inside [dict create ports [lrange $words 2 end] lines {}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside ""
        } else {
            dict with circuits $inside {lappend lines $words}
        }
    }
    set pairs [dict create]
    set totals [dict create]
    set devices [dict create]
    set top [dict get $circuits tiny]
    set nets [dict get $top ports]
    foreach words [dict get $top lines] {
        if {[string match X* [lindex $words 0]]} {
            lappend nets {*}[lrange $words 1 end-1]
        }
    }
    set nets [lsort -unique $nets]
    foreach words [dict get $top lines] {
        if {[string match C* [lindex $words 0]]} {
            lappend caps [lrange $words 1 3]
            continue
        }
        set inst [string tolower [lindex $words 0]]
        set child [dict get $circuits [lindex $words end]]
        set map [dict create]
        foreach port [dict get $child ports] node [lrange $words 1 end-1] {
            dict set map $port $node
        }
        foreach inner [dict get $child lines] {
            if {[string match C* [lindex $inner 0]]} {
                lappend caps [lmap node [lrange $inner 1 2] {
                    expr {[dict exists $map $node] ? [dict get $map $node] : "${inst}_$node"}
                }]
                lset caps end 2 [lindex $inner 3]
            } else {
                set m 1
                regexp {m=(\d+)} $inner -> m
                set model [lindex [lsearch -all -inline -not -glob $inner *=*] end]
                dict incr devices $model $m
            }
        }
    }
    foreach cap $caps {
        lassign $cap a b value
        set value [expr {$value * 1e15}]
        foreach node [list $a $b] {
            if {$node in $nets} {dict set totals $node [expr {[getdef $totals $node] + $value}]}
        }
        if {$a in $nets && $b in $nets} {
            set key [lsort [list $a $b]]
            dict set pairs $key [expr {[getdef $pairs $key] + $value}]
        }
    }
    return [list $pairs $totals $devices]
}

proc getdef {table key} {
    return [expr {[dict exists $table $key] ? [dict get $table $key] : 0}]
}

proc close_to {a b} {
    return [expr {abs($a - $b) < 1e-9}]
}

# The written netlist

test hier-1 "the top's own capacitors are the flat ones less the blocks' own, with inner couplings to vss" -body {
    top_caps [lindex [hier flat.spice] 1]
} -result {{inp outn 0.4} {inp outp 0.1} {inp vss 1.05} {outn outp 0.25} {outn vss 3.2} {outp vss 0.65}}

test hier-2 "each block's subcircuit is copied verbatim, and the macro holds the schematic's ports and instance lines" -body {
    set text [lindex [hier flat.spice] 1]
    set copies {}
    foreach block {blka blkb} {
        set handle [open [case blocks/$block.merged.spice]]
        set file [read $handle]
        close $handle
        regexp "\\.subckt $block .*\\.ends $block" $file body
        lappend copies [expr {[string first $body $text] >= 0}]
    }
    list {*}$copies [regexp {(?n)^\.subckt tiny vss inp outp outn\nXa inp outn vss blka\nXb outn outp vss blkb\n} $text] \
        [regexp -all {(?n)^\.subckt} $text]
} -result {1 1 1 3}

test hier-3 "flattened again, the written netlist has the flat extraction's totals on every top net but vss, and its devices" -body {
    lassign [flattened [lindex [hier flat.spice] 1]] pairs totals devices
    # The flat extraction's own totals, from its capacitor lines
    set flat [dict create]
    foreach line [split [flat_text] \n] {
        if {[regexp {^Cw\S* (\S+) (\S+) (\S+)$} $line -> a b value]} {
            foreach node [list $a $b] {
                dict set flat $node [expr {[getdef $flat $node] + $value * 1e15}]
            }
        }
    }
    list [lmap net {inp outn outp} {close_to [dict get $totals $net] [dict get $flat $net]}] \
        [dict get $devices sky130_fd_pr__nfet_01v8] [dict get $devices sky130_fd_pr__res_high_po_0p35]
} -result {{1 1 1} 6 1}

test hier-4 "vss gains the top nets' couplings into inner nodes and loses its own into them" -body {
    lassign [flattened [lindex [hier flat.spice] 1]] pairs totals
    # flat vss 17.9, less its own change into Xa's inner node (-0.1), plus
    # what the other nets couple into inner nodes (0.05 + 0.2 + 0.15)
    format %.4f [dict get $totals vss]
} -result 18.4000

test hier-5 "a coupling from a top net into the inner node of a block it is no port of goes to that net's vss" -body {
    set lines [split [lindex [hier flat.spice] 2] \n]
    set row [lsearch -inline -regexp $lines {^\s+inp\s+\S+\s+\S+\s+\S+$}]
    lrange $row 1 end
} -result {0.0000 0.0500 -}

test hier-6 "the inner nodes are placed by name, through devices, and by the kinds of device on them" -body {
    set text [lindex [hier flat.spice] 2]
    list [regexp {Xa +blka +2 inner nodes in its extraction, +2 in the flat one \(1 by name, 1 through devices, 0 by device kinds\)} $text] \
        [regexp {Xb +blkb +1 inner nodes in its extraction, +1 in the flat one \(0 by name, 0 through devices, 1 by device kinds\)} $text]
} -result {1 1}

test hier-7 "the wiring of each top net, outp less outn, and the inner differences are printed" -body {
    set text [lindex [hier flat.spice] 2]
    set found {}
    foreach net {inp outn outp} {
        regexp "(?n)^\\s+$net\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)" $text -> total own wiring
        lappend found $net $wiring
    }
    regexp {outp minus outn wiring: (\S+) fF} $text -> difference
    regexp {inner-node differences not written, fF: Xa (\S+), Xb (\S+);} $text -> xa xb
    list {*}$found $difference $xa $xb
} -result {inp 1.5500 outn 3.8500 outp 1.0000 -2.8500 0.0500 0.0000}

# Small and large negative differences: 0.015 fF short between inp and
# outn, where the blocks' own is 2 fF. Each limit is the larger of -abs and
# -rel x 2 fF, taken in both orders.

test hier-8 "a small negative difference is not written and its amount is printed" -body {
    lassign [hier flat_small_negative.spice] status output messages
    regexp {small negatives not written: (\S+) fF} $messages -> dropped
    list $status [lsearch -inline -index 0 [top_caps $output] inp] $dropped
} -result {0 {inp outp 0.1} 0.0150}

test hier-9 "the relative limit is the larger: -abs 0.001 -rel 0.01 allows 0.02 fF" -body {
    lindex [hier flat_small_negative.spice tiny.spice blocks -abs 0.001 -rel 0.01] 0
} -result 0

test hier-10 "the absolute limit is the larger: -abs 0.02 -rel 0.001 allows 0.02 fF" -body {
    lindex [hier flat_small_negative.spice tiny.spice blocks -abs 0.02 -rel 0.001] 0
} -result 0

test hier-11 "the relative limit is the larger and too small: -abs 0.001 -rel 0.006 allows 0.012 fF" -body {
    lassign [hier flat_small_negative.spice tiny.spice blocks -abs 0.001 -rel 0.006] status output messages
    list $status [string match "*0.0150 fF less than the blocks' own 2.0000 fF, beyond the 0.0120 fF allowed*" $messages] $output
} -result {1 1 {}}

test hier-12 "the absolute limit is the larger and too small: -abs 0.012 -rel 0.001 allows 0.012 fF" -body {
    lassign [hier flat_small_negative.spice tiny.spice blocks -abs 0.012 -rel 0.001] status output messages
    list $status [string match "*beyond the 0.0120 fF allowed*" $messages]
} -result {1 1}

test hier-13 "a large negative difference fails, with the pair and the figures" -body {
    lassign [hier flat_negative.spice] status output messages
    list $status [string match "*holds 1.0000 fF between inp and outn, 1.0000 fF less than the blocks' own 2.0000 fF*" $messages] $output
} -result {1 1 {}}

# What can't be read

test hier-14 "a block with no extraction fails" -body {
    lassign [hier flat.spice missing.spice] status output messages
    list $status [string match "*no extraction of blkc for Xc: *blkc.merged.spice is missing*" $messages] $output
} -result {1 1 {}}

test hier-15 "a block's file without its subcircuit fails" -body {
    lassign [hier flat.spice tiny.spice wrong] status output messages
    list $status [string match "*blka.merged.spice holds no .subckt blka (it holds blkz)*" $messages]
} -result {1 1}

test hier-16 "a garbled line fails with its place" -body {
    lassign [hier flat_garbled.spice] status output messages
    list $status [string match "*flat_garbled.spice:16: can't read the capacitor 'Cw5 inp outp'*" $messages] $output
} -result {1 1 {}}

test hier-17 "a line of no known kind fails, and so does a value that is no number" -body {
    set text [flat_text]
    set one [written odd_line.spice [string map {"Cw5 inp outp 1e-16" "L5 inp outp 1n"} $text]]
    set two [written odd_value.spice [string map {"Cw5 inp outp 1e-16" "Cw5 inp outp 1.2.3e-16"} $text]]
    set found {}
    foreach path [list $one $two] {
        lassign [hier $path] status output messages
        lappend found $status [regexp {can't read (the value '1.2.3e-16'|'L5 inp outp 1n')} $messages]
        file delete $path
    }
    set found
} -result {1 1 1 1}

test hier-18 "a flat netlist without an instance's inner nodes fails" -body {
    lassign [hier flat_noinner.spice] status output messages
    list $status [string match "*lacks inner nodes of Xa (blka): mid, expected as xa_NODE*" $messages]
} -result {1 1}

test hier-19 "a flat netlist whose devices are not the blocks' fails" -body {
    lassign [hier flat_devices.spice] status output messages
    list $status [string match "*devices are not the blocks'*l=0.15 w=2: 0 in the flat extraction, 1 in the blocks*" $messages]
} -result {1 1}

test hier-20 "junction areas that differ either way are noted, not failed" -body {
    set found {}
    foreach flat {flat_areas_high.spice flat_areas_low.spice} {
        lassign [hier $flat] status output messages
        lappend found $status [string match "*junction areas or perimeters differ for 1 kind(s)*" $messages]
    }
    set found
} -result {0 1 0 1}

test hier-21 "an untied substrate, a resistor and other ports fail; a floating node's Rfloat is read" -body {
    set text [flat_text]
    set variants [list \
        untied.spice [string map {"Cw11 net_20_5_0_5 vss" "Cw11 net_20_5_0_5 untied_substrate" ".ends tiny" "Rsubstrate untied_substrate 0 1m\n.ends tiny"} $text] \
        resistor.spice [string map {"Cw5 inp outp 1e-16" "Rw5 inp outp 12.5"} $text] \
        ports.spice [string map {".subckt tiny vss inp outp outn" ".subckt tiny vss inp outn outp"} $text] \
        floating.spice [string map {".ends tiny" "Rfloat0 xa_mid 0 1e15\n.ends tiny"} $text]]
    set found {}
    foreach {name body} $variants {
        set path [written $name $body]
        lassign [hier $path] status output messages
        lappend found $status [lindex [split [string trim $messages] \n] 0]
        file delete $path
    }
    string map [list [file normalize [tcltest::temporaryDirectory]]/ {}] $found
} -result {1 {hier_macro: untied.spice: the macro's substrate is untied (untied_substrate), while each block's is vss} 1 {hier_macro: resistor.spice:16: the resistor 'Rw5 inp outp 12.5' is not handled: a capacitance-only extraction is expected} 1 {hier_macro: ports.spice: .subckt tiny has the ports vss inp outn outp, the schematic vss inp outp outn} 0 {hier_macro: devices agree: 7 fingers in 5 kinds}}

test hier-22 "values with scale suffixes are read as farads" -body {
    set path [written suffixes.spice [string map {"Cw0 inp outn 2.4e-15" "Cw0 inp outn 2.4f" "Cw5 inp outp 1e-16" "Cw5 inp outp 100a"} [flat_text]]]
    set caps [top_caps [lindex [hier $path] 1]]
    file delete $path
    set caps
} -result {{inp outn 0.4} {inp outp 0.1} {inp vss 1.05} {outn outp 0.25} {outn vss 3.2} {outp vss 0.65}}

test hier-23 "a node that no instance holds is reported, and its couplings still go to vss" -body {
    set path [written unplaced.spice [string map {".ends tiny" "Cw14 outp net_30_0_0 2e-16\nCw15 net_30_0_0 vss 1e-16\n.ends tiny"} [flat_text]]]
    lassign [hier $path] status output messages
    file delete $path
    list $status [lsearch -inline -index 0 [lsearch -all -inline -index 1 [top_caps $output] vss] outp] \
        [regexp {1 inner nodes of the flat extraction are in no one instance: net_30_0_0} $messages]
} -result {0 {outp vss 0.85} 1}

test hier-24 "a difference within 1e-5 of the blocks' own value is rounding and is not written; one beyond is" -body {
    set found {}
    foreach value {2.00001e-15 1.99999e-15 2.0001e-15} {
        set path [written rounding.spice [string map [list "Cw0 inp outn 2.4e-15" "Cw0 inp outn $value"] [flat_text]]]
        lassign [hier $path] status output messages
        file delete $path
        lappend found $status [lsearch -inline -index 1 [lsearch -all -inline -index 0 [top_caps $output] inp] outn]
    }
    set found
} -result {0 {} 0 {} 0 {inp outn 0.0001}}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
tcltest::cleanupTests
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
