# Unit tests of the macro's pin map from its LEF abstract (views/pin_map.tcl)
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root views pin_map.tcl]
set cases [file join $root tests cases lef]

# The script as the datasheet runs it; a failure raises its stderr message
proc pin_map {args} {
    global script
    return [exec [info nameofexecutable] $script {*}$args]
}

proc case_text {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# good.lef changed by string map, written to a temporary file and mapped.
# Each change must hit, so that a case can't pass on an unchanged copy.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pin_map_test.[pid]]
file mkdir $scratch

proc write_case {name text} {
    global scratch
    set path [file join $scratch $name.lef]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
proc variant {name changes args} {
    global scratch
    set text [case_text good.lef]
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "variant $name: '$from' is not in good.lef"
        }
        set text [string map [list $from $to] $text]
    }
    return [pin_map [write_case $name $text] {*}$args]
}

# Rows of the list-table as lists of cells, header first
proc rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^   \* - (.*)$} $line -> cell]} {
            lappend rows [list $cell]
        } elseif {[regexp {^     - (.*)$} $line -> cell]} {
            lset rows end [concat [lindex $rows end] [list $cell]]
        }
    }
    return $rows
}

# The hand-written case, answers worked out in its header

test pin_map-1 "the hand-written macro, the whole text" -body {
    pin_map [file join $cases good.lef]
} -result ".. list-table::
   :header-rows: 1
   :widths: 5 9 7 5 6 6 6

   * - Name
     - Direction
     - Use
     - Layer
     - x (um)
     - y (um)
     - Edge
   * - vdd
     - inout
     - power
     - met3
     - 20.000
     - 30.000
     - top
   * - vtune
     - input
     - analog
     - met2
     - 0.000
     - 13.500
     - left
   * - lop
     - output
     - signal
     - met3
     - 40.000
     - 18.500
     - right
   * - tail
     - not set
     - not set
     - met1
     - 22.500
     - 0.000
     - bottom
   * - outp
     - inout
     - signal
     - met4
     - 31.000
     - 21.000
     - inside

Macro demo: 40.000 x 30.000 um (SIZE), area 1200.00 um^2. Positions are from the origin, the lower-left corner of the SIZE box, and a pin that reaches an edge is placed where it meets it.

Pins drawn as more than one shape, placed at the centre of their shapes
on the layer given: tail (2 on met1 of 3)."

test pin_map-2 "a macro named among several, the others left out" -body {
    set text [case_text good.lef]
    set other "MACRO other\n  SIZE 1 BY 1 ;\n  PIN a\n    PORT\n      LAYER met1 ;\n        RECT 0 0 1 1 ;\n    END\n  END a\nEND other\n"
    variant two_macros [list "END LIBRARY" "${other}END LIBRARY"] demo
} -match glob -result "*   \* - vdd*Macro demo: 40.000 x 30.000 um*"

test pin_map-3b "a pin brought out on two edges gets a row for each, abutting shapes on one edge one row" -body {
    rows [pin_map [write_case two_edges "MACRO m\n  SIZE 10 BY 4 ;\n  PIN g\n    PORT\n      LAYER met3 ;\n        RECT 2 0 3 1 ;\n    END\n    PORT\n      LAYER met3 ;\n        RECT 6 3 8 4 ;\n    END\n  END g\n  PIN h\n    PORT\n      LAYER met3 ;\n        RECT 0 1 1 2 ;\n        RECT 0 2 1 3 ;\n    END\n  END h\nEND m\n"]]
} -result {{Name Direction Use Layer {x (um)} {y (um)} Edge} {g {not set} {not set} met3 2.500 0.000 bottom} {g {not set} {not set} met3 7.000 4.000 top} {h {not set} {not set} met3 0.000 2.000 left}}

test pin_map-3 "no ORIGIN: the shapes are already from the origin" -body {
    rows [pin_map [write_case no_origin "MACRO m\n  SIZE 10 BY 4 ;\n  PIN a\n    PORT\n      LAYER met2 ;\n        RECT 9 1 10 2 ;\n    END\n  END a\nEND m\n"]]
} -result {{Name Direction Use Layer {x (um)} {y (um)} Edge} {a {not set} {not set} met2 10.000 1.500 right}}

test pin_map-4 "a pin's rectangle with its corners swapped and a MASK, and a statement closed without a space" -body {
    lrange [lindex [rows [variant corners {"RECT 19.000 3.000 20.000 4.000 ;" "RECT MASK 1 20.000 4.000 19.000 3.000;"}]] 3] 3 6
} -result {met3 40.000 18.500 right}

# Magic 8.3's own output, of build/layout/lo_buffer.gds read back from GDS
# (gds read; load lo_buffer). magic_pinonly.lef: after 'port class' and
# 'port use' on inp, lop, vdd and vss, 'lef write ... -tech -pinonly', so
# each pin is its label's rectangle (layout/lo_buffer.tcl). magic_full.lef:
# plain 'lef write', every shape of each pin's net.

test pin_map-5 "Magic's -tech -pinonly output: each pin at its label's rectangle" -body {
    lrange [rows [pin_map [file join $cases magic_pinonly.lef]]] 1 end
} -result {{inp input signal met3 6.685 14.600 inside} {inn {not set} {not set} met3 12.885 15.300 inside} {lop output analog met3 12.775 20.350 inside} {lon {not set} {not set} met3 7.735 21.150 inside} {vbuf {not set} {not set} met2 10.835 0.000 bottom} {vdd inout power met1 10.835 27.300 inside} {vss {not set} ground met1 0.545 0.945 inside}}

test pin_map-6 "Magic's -tech -pinonly output: the size line" -body {
    lindex [split [string trim [pin_map [file join $cases magic_pinonly.lef]]] \n] end
} -result "Macro lo_buffer: 21.670 x 29.235 um (SIZE), area 633.52 um^2. Positions are from the origin, the lower-left corner of the SIZE box, and a pin that reaches an edge is placed where it meets it."

test pin_map-7 "Magic's full output: top layers, vdd's met1 box centre, and the note" -body {
    set text [pin_map [file join $cases magic_full.lef]]
    list [concat {*}[lmap row [lrange [rows $text] 1 end] {list [lindex $row 0] [lindex $row 3]}]] [lindex [rows $text] 6] \
        [regexp {vdd \(3 on met1 of 5\)} [string map {\n " "} $text]]
} -result {{inp met3 inn met3 lop met3 lon met3 vbuf met2 vdd met1 vss met2} {vdd {not set} {not set} met1 10.835 27.335 inside} 1}

# LEFs it can't read

test pin_map-fail-1 "no SIZE" -body {
    pin_map [file join $cases no_size.lef]
} -returnCodes error -match glob -result "pin_map: */no_size.lef line *: MACRO demo has no SIZE"

test pin_map-fail-2 "a garbled RECT" -body {
    pin_map [file join $cases garbled_rect.lef]
} -returnCodes error -match glob -result "pin_map: */garbled_rect.lef line 47: PORT of PIN lop: RECT: '3.O00' is not a number"

foreach {number name changes result} {
    3 no_macro {"MACRO demo" "ARRAY demo" "END demo" "END demo"}
        "*: no MACRO"
    4 empty_file {}
        "*: no MACRO"
    5 no_port {"    PORT\n      LAYER met3 ;\n        RECT 19.000 3.000 20.000 4.000 ;\n    END\n" ""}
        "*line *: PIN lop has no PORT"
    6 port_without_rect {"        RECT 19.000 3.000 20.000 4.000 ;\n" ""}
        "*line *: PIN lop: a PORT with no RECT"
    7 via_only_port {"        RECT 19.000 3.000 20.000 4.000 ;" "        VIA 19.5 3.5 via2_1 ;"}
        "*line *: PIN lop: a PORT with no RECT"
    8 rect_of_three {"RECT 19.000 3.000 20.000 4.000 ;" "RECT 19.000 3.000 20.000 ;"}
        "*line *: PORT of PIN lop: RECT needs four numbers, it has '19.000 3.000 20.000'"
    9 rect_before_layer {"      LAYER met3 ;\n        RECT 19.000" "        RECT 19.000"}
        "*line *: PORT of PIN lop: RECT before any LAYER"
    10 unknown_database_unit {"DATABASE MICRONS 200" "DATABASE NANOMETERS 200"}
        "*line *: UNITS: unknown unit in 'DATABASE NANOMETERS 200'*"
    11 odd_database_units {"DATABASE MICRONS 200" "DATABASE MICRONS 300"}
        "*line *: UNITS: DATABASE MICRONS 300 is not a LEF database unit*"
    12 unknown_unit {"END UNITS" "  CAPACITANCE FARADS 1 ;\nEND UNITS"}
        "*line *: UNITS: unknown unit 'FARADS' for CAPACITANCE, LEF gives PICOFARADS"
    13 rect_outside {"RECT 19.000 3.000 20.000 4.000" "RECT 19.000 3.000 20.500 4.000"}
        "*: PIN lop: RECT 19.0 3.0 20.5 4.0 on met3 lies outside the SIZE box*"
    14 truncated {"  END lop" ""}
        "*line *: 'END tail' inside PIN lop"
    15 no_end {"END demo\nEND LIBRARY\n" ""}
        "*: the file ends inside MACRO demo"
    16 zero_size {"SIZE 40.000 BY 30.000" "SIZE 40.000 BY 0"}
        "*line *: MACRO demo: SIZE 40.0 BY 0.0 is not a box"
    17 size_without_by {"SIZE 40.000 BY 30.000" "SIZE 40.000 30.000"}
        "*line *: MACRO demo: SIZE needs 'width BY height', it has '40.000 30.000'"
    18 twice {"  PIN vtune" "  PIN vdd"  "  END vtune" "  END vdd"}
        "*line *: PIN vdd appears twice"
    19 path_shape {"RECT 19.000 3.000 20.000 4.000" "PATH 19.000 3.500 20.000 3.500"}
        "*line *: PORT of PIN lop: PATH shapes are not read, only RECT and POLYGON"
} {
    if {$name eq "empty_file"} {
        set body {
            pin_map [write_case empty ""]
        }
    } else {
        set body [list variant $name $changes]
    }
    test pin_map-fail-$number "$name fails" -body $body -returnCodes error -match glob -result $result
}

test pin_map-fail-20 "a macro with no PIN" -body {
    pin_map [write_case no_pin "MACRO bare\n  ORIGIN 0 0 ;\n  SIZE 1 BY 1 ;\nEND bare\nEND LIBRARY\n"]
} -returnCodes error -match glob -result "pin_map: *no_pin.lef line 1: MACRO bare has no PIN"

test pin_map-fail-21 "two macros, none named" -body {
    set other "MACRO other\n  SIZE 1 BY 1 ;\n  PIN a\n    PORT\n      LAYER met1 ;\n        RECT 0 0 1 1 ;\n    END\n  END a\nEND other\n"
    variant two_macros [list "END LIBRARY" "${other}END LIBRARY"]
} -returnCodes error -match glob -result "*: 2 MACROs (demo other); name the one to map"

test pin_map-fail-22 "a macro named that is not there" -body {
    pin_map [file join $cases good.lef] vco_macro
} -returnCodes error -match glob -result "*: no MACRO vco_macro, only demo"

test pin_map-fail-23 "a file that is not there" -body {
    pin_map [file join $cases missing.lef]
} -returnCodes error -match glob -result "pin_map: cannot read '*missing.lef'"

# Summary

file delete -force $scratch
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
