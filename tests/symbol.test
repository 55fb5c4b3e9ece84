# Unit tests of the macro's xschem symbol (cells/vco_macro.sym) against its
# subcircuit (cells/vco_macro.spice)
#
# The symbol is read here as xschem reads it: pins are the boxes on layer 5
# (B 5), and @pinlist in the format string lists them in the file's order,
# or, when every pin has a sim_pinnumber, sorted by it with ties in file
# order. xschem 3.4.7 was seen to do so (a schematic placing copies of the
# symbol, netlisted with xschem -n -s -q -x -r): pins moved in the file but
# numbered right netlist in number order; two numbers swapped, two nets
# swap; with one pin unnumbered, or none numbered, the file's order stands.
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require vco_spice
set symbol_path [file join $root cells vco_macro.sym]
set spice_path [file join $root cells vco_macro.spice]
set cases [file join $root tests cases symbol]

namespace eval ::sym {}

proc ::sym::fail {path message} {
    error "symbol: $path: $message"
}

# xschem's attribute string, name=value pairs, as a dict. A value in double
# quotes may hold spaces and newlines, with \" and \\ escaped.
proc ::sym::attributes {text path what} {
    set found [dict create]
    set rest [string trim $text]
    while {$rest ne ""} {
        if {![regexp {^([^\s="]+)=("(?:[^"\\]|\\.)*"|[^\s"]*)(.*)$} $rest -> name value rest]} {
            fail $path "$what: cannot read the attributes at '[string range $rest 0 30]'"
        }
        if {[string index $value 0] eq "\""} {
            set value [string map {\\\" \" \\\\ \\} [string range $value 1 end-1]]
        }
        dict set found $name $value
        set rest [string trimleft $rest]
    }
    return $found
}

proc ::sym::numbers {path record values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            fail $path "'$value' is not a number in the record '$record'"
        }
    }
}

# The symbol: name (the file's root), header (K's attributes), pins in file
# order, each {name dir pinnumber sim_pinnumber x y} (the box's centre;
# unset attributes empty)
proc ::sym::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "symbol: cannot read '$path'"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    # A record's fields are Tcl words: braced strings keep \{ and \} inside
    if {[catch {llength $text} message]} {
        fail $path "not an xschem file ($message)"
    }
    set header ""
    set pins {}
    set at 0
    set count [llength $text]
    while {$at < $count} {
        set kind [lindex $text $at]
        switch -- $kind {
            v - G - K - V - S - E - F {set size 1}
            L - B {set size 6}
            A {set size 7}
            T {set size 8}
            N {set size 5}
            C {set size 6}
            P {
                set points [lindex $text [expr {$at + 2}]]
                if {![string is integer -strict $points] || $points < 1} {
                    fail $path "polygon with '$points' points"
                }
                set size [expr {2 * $points + 3}]
            }
            default {
                fail $path "unknown record '[string range $kind 0 30]' (word [expr {$at + 1}])"
            }
        }
        if {$at + $size >= $count} {
            fail $path "the file ends inside a '$kind' record"
        }
        set fields [lrange $text [expr {$at + 1}] [expr {$at + $size}]]
        incr at [expr {$size + 1}]
        set record "$kind [string range [join $fields] 0 40]"
        switch -- $kind {
            K {
                if {$header ne ""} {
                    fail $path "two K records"
                }
                set header [attributes [lindex $fields 0] $path "K"]
            }
            L - B {
                numbers $path $record [lrange $fields 0 4]
            }
            A {
                numbers $path $record [lrange $fields 0 5]
            }
            T {
                numbers $path $record [lrange $fields 1 6]
            }
            P {
                numbers $path $record [lrange $fields 0 end-1]
            }
            N - C {
                numbers $path $record [lrange $fields end-4 end-1]
            }
        }
        if {$kind eq "B" && [lindex $fields 0] == 5} {
            lassign $fields layer x1 y1 x2 y2 props
            set pin [attributes $props $path "pin box at $x1 $y1"]
            if {![dict exists $pin name] || [dict get $pin name] eq ""} {
                fail $path "a pin box at $x1 $y1 has no name"
            }
            foreach key {pinnumber sim_pinnumber} {
                if {[dict exists $pin $key] && ![string is integer -strict [dict get $pin $key]]} {
                    fail $path "pin [dict get $pin name]: $key '[dict get $pin $key]' is not a whole number"
                }
            }
            set row [dict create x [expr {($x1 + $x2) / 2.0}] y [expr {($y1 + $y2) / 2.0}]]
            foreach key {name dir pinnumber sim_pinnumber} {
                dict set row $key [expr {[dict exists $pin $key] ? [dict get $pin $key] : ""}]
            }
            lappend pins $row
        }
    }
    if {$header eq ""} {
        fail $path "no K record (the symbol's attributes)"
    }
    return [dict create path $path name [file rootname [file tail $path]] header $header pins $pins]
}

# Pin names in the order @pinlist gives them
proc ::sym::pinlist {symbol} {
    set pins [lmap pin [dict get $symbol pins] {list [dict get $pin sim_pinnumber] [dict get $pin name]}]
    if {[lsearch -exact -index 0 $pins ""] < 0} {
        # lsort is a merge sort, stable as xschem's
        set pins [lsort -integer -index 0 $pins]
    }
    return [lmap pin $pins {lindex $pin 1}]
}

# The netlist line of an instance with each pin on a net of its own name:
# the format string with @pinlist, @@pin, @name (from the template unless
# given), @symname and other @attributes (from the template, else empty)
proc ::sym::line {symbol {name ""}} {
    set header [dict get $symbol header]
    set path [dict get $symbol path]
    if {![dict exists $header format]} {
        fail $path "no format attribute"
    }
    set template [attributes [expr {[dict exists $header template] ? [dict get $header template] : ""}] $path template]
    if {$name ne ""} {
        dict set template name $name
    }
    set format [dict get $header format]
    set names [pinlist $symbol]
    set text ""
    set from 0
    foreach span [regexp -all -inline -indices {@@?[A-Za-z_][A-Za-z0-9_]*} $format] {
        lassign $span first last
        append text [string range $format $from [expr {$first - 1}]]
        set token [string range $format $first $last]
        if {[string match @@* $token]} {
            set pin [string range $token 2 end]
            if {$pin ni $names} {
                fail $path "the format names $token, no pin of the symbol"
            }
            append text $pin
        } elseif {$token eq "@pinlist"} {
            append text [join $names]
        } elseif {$token eq "@symname"} {
            append text [dict get $symbol name]
        } else {
            set key [string range $token 1 end]
            append text [expr {[dict exists $template $key] ? [dict get $template $key] : ""}]
        }
        set from [expr {$last + 1}]
    }
    append text [string range $format $from end]
    return [join [regexp -all -inline {\S+} $text]]
}

# What is wrong with the symbol against the subcircuit's ports: the order
# @pinlist gives, names twice, and each pin's direction
proc ::sym::check {symbol ports} {
    set problems {}
    set names [pinlist $symbol]
    foreach name [lsort -unique $names] {
        if {[llength [lsearch -all -exact $names $name]] > 1} {
            lappend problems "pin $name appears [llength [lsearch -all -exact $names $name]] times"
        }
    }
    if {[llength $names] != [llength $ports]} {
        lappend problems "[llength $names] pins, the subcircuit [llength $ports] ports"
    }
    set position 0
    foreach name $names port $ports {
        incr position
        if {$name ne $port} {
            lappend problems "netlist position $position: pin '$name', port '$port'"
        }
    }
    foreach pin [dict get $symbol pins] {
        set dir [dict get $pin dir]
        if {$dir eq ""} {
            lappend problems "pin [dict get $pin name] has no dir"
        } elseif {$dir ni {in out inout}} {
            lappend problems "pin [dict get $pin name] has dir '$dir', not in, out or inout"
        }
    }
    return $problems
}

# The side of the symbol each pin is on, from the extremes of the pins'
# centres: left, right, top (smallest y, as xschem's y grows down), bottom
proc ::sym::sides {symbol} {
    set pins [dict get $symbol pins]
    set xs [lmap pin $pins {dict get $pin x}]
    set ys [lmap pin $pins {dict get $pin y}]
    set sides {}
    foreach pin $pins {
        set x [dict get $pin x]
        set y [dict get $pin y]
        if {$x == [tcl::mathfunc::min {*}$xs]} {
            set side left
        } elseif {$x == [tcl::mathfunc::max {*}$xs]} {
            set side right
        } elseif {$y == [tcl::mathfunc::min {*}$ys]} {
            set side top
        } elseif {$y == [tcl::mathfunc::max {*}$ys]} {
            set side bottom
        } else {
            set side inside
        }
        dict set sides [dict get $pin name] $side
    }
    return $sides
}

proc ports {} {
    global spice_path
    set circuits [::spice::subcircuits [::spice::read_source $spice_path symbol]]
    if {![dict exists $circuits vco_macro]} {
        error "symbol: no .subckt vco_macro in $spice_path"
    }
    return [dict get $circuits vco_macro ports]
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The real symbol changed by string map and read from a temporary file.
# Each change must hit, so that a case can't pass on an unchanged copy.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] symbol_test.[pid]]
file mkdir $scratch
proc variant {name changes} {
    global scratch symbol_path
    set text [slurp $symbol_path]
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "variant $name: '$from' is not in the symbol"
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join $scratch $name.sym]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return [::sym::read $path]
}

# The symbol as drawn

test symbol-1 "the pins in @pinlist order are the subcircuit's ports in order" -body {
    set ports [ports]
    list [expr {[::sym::pinlist [::sym::read $symbol_path]] eq $ports}] [llength $ports]
} -result {1 18}

test symbol-2 "nothing wrong against the subcircuit: order, names, directions" -body {
    ::sym::check [::sym::read $symbol_path] [ports]
} -result {}

test symbol-3 "the netlist line is Xname, the ports in order, vco_macro" -body {
    list [::sym::line [::sym::read $symbol_path]] [::sym::line [::sym::read $symbol_path] Xlo]
} -result [list "X1 [ports] vco_macro" "Xlo [ports] vco_macro"]

test symbol-4 "each pin's direction" -body {
    lmap pin [dict get [::sym::read $symbol_path] pins] {list [dict get $pin name] [dict get $pin dir]}
} -result {{vdd inout} {vss inout} {iref in} {vtune in} {band0 in} {band1 in} {band2 in} {cur0 in} {cur1 in} {cur2 in} {cur3 in} {lop out} {lon out} {outp inout} {outn inout} {srcp inout} {srcn inout} {tail inout}}

# spice_primitive: xschem writes only the instance line. As a plain
# subcircuit with no vco_macro.sch, xschem 3.4.7 wrote an empty .subckt
# vco_macro into the netlist, which would stand beside the real one.
test symbol-5 "a subcircuit netlisted by its format alone, named X by default" -body {
    set header [dict get [::sym::read $symbol_path] header]
    list [dict get $header type] [dict get $header spice_primitive] \
        [dict get [::sym::attributes [dict get $header template] - template] name]
} -result {subcircuit true X1}

test symbol-6 "the pins' sides" -body {
    ::sym::sides [::sym::read $symbol_path]
} -result {vdd top vss bottom iref left vtune left band0 left band1 left band2 left cur0 left cur1 left cur2 left cur3 left lop right lon right outp top outn top srcp bottom srcn bottom tail bottom}

test symbol-7 "every pin on xschem's 10-unit snap grid, numbered 1 to 18 alike for pcb and simulation" -body {
    set pins [dict get [::sym::read $symbol_path] pins]
    list [lmap pin $pins {expr {fmod([dict get $pin x], 10) == 0 && fmod([dict get $pin y], 10) == 0}}] \
        [lmap pin $pins {dict get $pin pinnumber}] [lmap pin $pins {dict get $pin sim_pinnumber}]
} -result [list [lrepeat 18 1] {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18} {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18}]

# The order rules, on copies of the symbol

test symbol-order-1 "boxes moved in the file, numbers right: the numbers' order" -body {
    set moved [variant moved {
        "B 5 177.5 -22.5 182.5 -17.5 {name=lop dir=out pinnumber=12 sim_pinnumber=12}" ""
        "B 5 -102.5 -162.5 -97.5 -157.5 \{name=vdd" "B 5 177.5 -22.5 182.5 -17.5 \{name=lop dir=out pinnumber=12 sim_pinnumber=12\}\nB 5 -102.5 -162.5 -97.5 -157.5 \{name=vdd"
    }]
    list [dict get [lindex [dict get $moved pins] 0] name] [::sym::check $moved [ports]]
} -result {lop {}}

test symbol-order-2 "boxes moved, one pin unnumbered: the file's order, which is wrong" -body {
    ::sym::check [variant moved_unnumbered {
        "B 5 177.5 -22.5 182.5 -17.5 {name=lop dir=out pinnumber=12 sim_pinnumber=12}" ""
        "B 5 -102.5 -162.5 -97.5 -157.5 \{name=vdd" "B 5 177.5 -22.5 182.5 -17.5 \{name=lop dir=out pinnumber=12 sim_pinnumber=12\}\nB 5 -102.5 -162.5 -97.5 -157.5 \{name=vdd"
        "name=tail dir=inout pinnumber=18 sim_pinnumber=18" "name=tail dir=inout pinnumber=18"
    }] [ports]
} -match glob -result {{netlist position 1: pin 'lop', port 'vdd'} {netlist position 2: pin 'vdd', port 'vss'} * {netlist position 12: pin 'cur3', port 'lop'}}

# Copies that must fail

test symbol-fail-1 "two pins swapped (tests/cases/symbol/swapped.sym)" -body {
    ::sym::check [::sym::read [file join $cases swapped.sym]] [ports]
} -result {{netlist position 12: pin 'lon', port 'lop'} {netlist position 13: pin 'lop', port 'lon'}}

test symbol-fail-2 "two sim_pinnumbers swapped" -body {
    ::sym::check [variant numbers_swapped {
        "name=band0 dir=in pinnumber=5 sim_pinnumber=5" "name=band0 dir=in pinnumber=5 sim_pinnumber=7"
        "name=band2 dir=in pinnumber=7 sim_pinnumber=7" "name=band2 dir=in pinnumber=7 sim_pinnumber=5"
    }] [ports]
} -result {{netlist position 5: pin 'band2', port 'band0'} {netlist position 7: pin 'band0', port 'band2'}}

test symbol-fail-3 "a pin without a direction, one with a wrong one" -body {
    ::sym::check [variant no_direction {
        "name=cur2 dir=in " "name=cur2 "
        "name=lon dir=out " "name=lon dir=output "
    }] [ports]
} -result {{pin cur2 has no dir} {pin lon has dir 'output', not in, out or inout}}

test symbol-fail-4 "a pin missing and one twice" -body {
    ::sym::check [variant pin_twice {"name=tail dir" "name=srcn dir"}] [ports]
} -result {{pin srcn appears 2 times} {netlist position 18: pin 'srcn', port 'tail'}}

test symbol-fail-5 "a pin missing" -body {
    ::sym::check [variant pin_missing {"B 5 57.5 157.5 62.5 162.5 {name=tail dir=inout pinnumber=18 sim_pinnumber=18}" ""}] [ports]
} -result {{17 pins, the subcircuit 18 ports} {netlist position 18: pin '', port 'tail'}}

test symbol-fail-6 "a netlist line with the model's name wrong" -body {
    ::sym::line [variant wrong_model {"@pinlist vco_macro" "@pinlist vco"}]
} -result "X1 [ports] vco"

# Garbled symbols raise an error

test symbol-garbled-1 "a pin box's braces unclosed (tests/cases/symbol/garbled.sym)" -body {
    ::sym::read [file join $cases garbled.sym]
} -returnCodes error -match glob -result "symbol: */garbled.sym: not an xschem file (unmatched open brace in list)"

foreach {number name changes result} {
    2 bad_number {"B 5 -182.5 57.5 -177.5 62.5" "B 5 -182.5 57.5 -177.5 6Z.5"}
        "*: '6Z.5' is not a number in the record 'B 5 -182.5 57.5 -177.5 6Z.5 *'"
    3 unknown_record {"L 4 -160 -140 160 -140 {}" "Q 4 -160 -140 160 -140 {}"}
        "*: unknown record 'Q' (word *)"
    4 pin_without_name {"name=iref dir=in pinnumber=3" "dir=in pinnumber=3"}
        "*: a pin box at -182.5 -102.5 has no name"
    5 unclosed_quote {"format=\"@name @pinlist vco_macro\"" "format=\"@name @pinlist vco_macro"}
        "*: K: cannot read the attributes at *"
    6 short_record {"T {tail} 60 126 0 0 0.2 0.2 {hcenter=true}" "T {tail} 60 126 0 0 0.2 {hcenter=true}"}
        "*: the file ends inside a 'T' record"
    7 no_header {"K \{type=subcircuit" "G \{type=subcircuit"}
        "*: no K record (the symbol's attributes)"
    8 odd_sim_pinnumber {"sim_pinnumber=9\}" "sim_pinnumber=nine\}"}
        "*: pin cur1: sim_pinnumber 'nine' is not a whole number"
} {
    test symbol-garbled-$number "$name raises an error" -body [list variant $name $changes] \
        -returnCodes error -match glob -result $result
}

test symbol-garbled-9 "no format: no netlist line" -body {
    ::sym::line [variant no_format {"format=\"@name @pinlist vco_macro\"" ""}]
} -returnCodes error -match glob -result "*: no format attribute"

test symbol-garbled-10 "a file that is not there" -body {
    ::sym::read [file join $cases missing.sym]
} -returnCodes error -match glob -result "symbol: cannot read '*missing.sym'"

# xschem itself: a schematic placing the symbol with every
# pin on a port named n_PIN, netlisted in batch. HOME is the scratch folder,
# so that xschem's recent-files list stays out of the user's.


test symbol-xschem-1 "xschem netlists the instance as Xvco, the ports in order, vco_macro, and no .subckt" -body {
    set schematic [file join $scratch place.sch]
    set handle [open $schematic w]
    puts $handle "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
    puts $handle "C {$symbol_path} 0 0 0 0 {name=Xvco}"
    set index 0
    foreach pin [dict get [::sym::read $symbol_path] pins] {
        puts $handle "C {iopin.sym} [dict get $pin x] [dict get $pin y] 0 0 {name=p[incr index] lab=n_[dict get $pin name]}"
    }
    close $handle
    exec env HOME=$scratch xschem -n -s -q -x -r -o $scratch -N place.spice $schematic 2>@1
    set netlist [string map {"\n+" " "} [slurp [file join $scratch place.spice]]]
    set lines [lsearch -all -inline -regexp [split $netlist \n] {^(Xvco|\.subckt)}]
    lmap line $lines {join [regexp -all -inline {\S+} $line]}
} -result [list "Xvco [lmap port [ports] {string cat n_ $port}] vco_macro"]

# Summary

file delete -force $scratch
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
