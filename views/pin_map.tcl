#!/usr/bin/env tclsh
# Pin map of a hard macro from its LEF abstract, for the datasheet
#
#   tclsh views/pin_map.tcl MACRO.lef ?MACRO_NAME?
#
# Prints a reStructuredText list-table of the macro's pins, one row a pin in
# the LEF's order: name, direction, use, layer, its x and y in um from the
# macro's origin, and the edge of the SIZE box that it reaches (left, right,
# bottom or top; a tie goes to the first of these). A pin is placed where it
# meets that edge, at the centre of its shape along it; a pin that reaches
# no edge is placed at its shape's centre and marked inside. A line with the
# macro's size and area from SIZE follows.
#
# The macro's origin is the lower-left corner of its SIZE box, the point a
# placer puts at the placement point: LEF shifts the macro's geometry by
# ORIGIN, so a shape at (x, y) in the file is at (x + ORIGIN x, y + ORIGIN y)
# from the origin. Magic writes the cell's own coordinates and an ORIGIN of
# minus the lower-left corner of its bounding box.
#
# The reader takes what Magic 8.3's 'lef write' writes, with or without
# -tech, -pinonly or -toplayer: header statements, a UNITS section, LAYER
# definitions, one MACRO with CLASS, FOREIGN, ORIGIN, SIZE, PINs (DIRECTION,
# USE, SHAPE, ANTENNA* statements and PORTs of LAYER and RECT) and OBS.
# Without -pinonly Magic writes every shape of a pin's net on every layer
# it touches. A pin's row then gives its topmost layer (li1 below met1 to
# met5, any other layer below li1) and the centre of the bounding box of
# its shapes on that layer, and a note after the size line names such
# pins. 'lef write -pinonly' writes each pin as its label's rectangle alone.
#
# A LEF it can't read fails with a message on stderr and status 1: no MACRO
# (or, with several, none named), a MACRO with no SIZE or no PIN, a PIN
# with no PORT or a PORT with no RECT, a RECT that is not four numbers or
# lies outside the SIZE box, an unknown unit in UNITS, an unclosed block.
package require Tcl 8.6

set pin_map_root [file normalize [file join [file dirname [info script]] ..]]
set auto_path [linsert $auto_path 0 [file join $pin_map_root lib]]
package require vco_rst

namespace eval ::pin_map {
    variable words {}
    variable lines {}
    variable at 0
    variable path ""
    # routing layers of sky130A from the bottom; any other layer ranks below li1
    variable stack {li1 met1 met2 met3 met4 met5}
    # LEF's database units and the unit of every other UNITS quantity
    variable databases {100 200 400 800 1000 2000 4000 8000 10000 20000}
    variable units {TIME NANOSECONDS CAPACITANCE PICOFARADS RESISTANCE OHMS
        POWER MILLIWATTS CURRENT MILLIAMPS VOLTAGE VOLTS FREQUENCY MEGAHERTZ}
}

proc ::pin_map::fail {message {line ""}} {
    variable path
    if {$line ne ""} {
        error "pin_map: $path line $line: $message"
    }
    error "pin_map: $path: $message"
}

# Words of the text with their line numbers: a quoted string is one word, a
# ';' is a word of its own, a '#' starts a comment to the end of the line
proc ::pin_map::tokenize {text} {
    variable words {}
    variable lines {}
    variable at 0
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach word [regexp -all -inline {"[^"]*"|#.*$|;|[^\s";]+} $line] {
            if {[string index $word 0] eq "#"} {
                break
            }
            lappend words $word
            lappend lines $number
        }
    }
}

proc ::pin_map::more {} {
    variable words
    variable at
    return [expr {$at < [llength $words]}]
}

# The line of the current word, or of the last one at the end of the file
proc ::pin_map::line {} {
    variable lines
    variable at
    if {![llength $lines]} {
        return ""
    }
    return [lindex $lines [expr {min($at, [llength $lines] - 1)}]]
}

proc ::pin_map::next {what} {
    variable words
    variable at
    if {![more]} {
        fail "the file ends inside $what" [line]
    }
    set word [lindex $words $at]
    incr at
    return $word
}

proc ::pin_map::peek {} {
    variable words
    variable at
    return [lindex $words $at]
}

# The words of a statement up to its ';', which is taken and not returned
proc ::pin_map::statement {what} {
    set found {}
    while {[set word [next $what]] ne ";"} {
        lappend found $word
    }
    return $found
}

proc ::pin_map::number {word what line} {
    if {![string is double -strict $word] || [catch {expr {abs($word) < Inf}} finite] || !$finite} {
        fail "$what: '$word' is not a number" $line
    }
    return [expr {double($word)}]
}

# Everything up to the END that closes the block, 'END name' (or a bare END
# when name is empty)
proc ::pin_map::skip_block {what name} {
    while {1} {
        set word [next "$what (no END $name)"]
        if {$word eq "END" && ($name eq "" || [peek] eq $name)} {
            if {$name ne ""} {
                next $what
            }
            return
        }
    }
}

proc ::pin_map::read_units {} {
    variable databases
    variable units
    while {1} {
        set line [line]
        set words [statement_or_end UNITS UNITS]
        if {$words eq "END"} {
            return
        }
        set quantity [lindex $words 0]
        if {$quantity eq "DATABASE"} {
            if {[llength $words] != 3 || [lindex $words 1] ne "MICRONS"} {
                fail "UNITS: unknown unit in 'DATABASE [lrange $words 1 end]', LEF gives DATABASE MICRONS n" $line
            }
            set value [lindex $words 2]
            if {$value ni $databases} {
                fail "UNITS: DATABASE MICRONS $value is not a LEF database unit ([join $databases {, }])" $line
            }
        } elseif {[dict exists $units $quantity]} {
            if {[lindex $words 1] ne [dict get $units $quantity]} {
                fail "UNITS: unknown unit '[lindex $words 1]' for $quantity, LEF gives [dict get $units $quantity]" $line
            }
        } else {
            fail "UNITS: unknown unit statement '[join $words]'" $line
        }
    }
}

# A statement's words, or END (taken with the name after it) when the block
# closes; name is the block's, checked, and what names the block in messages
proc ::pin_map::statement_or_end {name what} {
    if {[peek] eq "END"} {
        set line [line]
        next $what
        set closing [next $what]
        if {$closing ne $name} {
            fail "'END $closing' inside $what" $line
        }
        return END
    }
    return [statement $what]
}

# One PORT's shapes: {layer x1 y1 x2 y2}, corners ordered
proc ::pin_map::read_port {pin} {
    set shapes {}
    set layer ""
    set what "PORT of PIN $pin"
    while {[peek] ne "END"} {
        set line [line]
        set words [statement $what]
        switch -- [lindex $words 0] {
            LAYER {
                if {[llength $words] < 2} {
                    fail "$what: LAYER without a name" $line
                }
                set layer [lindex $words 1]
            }
            RECT - POLYGON {
                set kind [lindex $words 0]
                set values [lrange $words 1 end]
                if {[lindex $values 0] eq "MASK"} {
                    set values [lrange $values 2 end]
                }
                if {$layer eq ""} {
                    fail "$what: $kind before any LAYER" $line
                }
                if {$kind eq "RECT" && [llength $values] != 4} {
                    fail "$what: RECT needs four numbers, it has '[join $values]'" $line
                }
                if {$kind eq "POLYGON" && ([llength $values] < 6 || [llength $values] % 2)} {
                    fail "$what: POLYGON needs three or more points, it has '[join $values]'" $line
                }
                set xs {}
                set ys {}
                foreach {x y} $values {
                    lappend xs [number $x "$what: $kind" $line]
                    lappend ys [number $y "$what: $kind" $line]
                }
                # a polygon counts as its bounding box
                lappend shapes [list $layer [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                    [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
            }
            PATH {
                fail "$what: PATH shapes are not read, only RECT and POLYGON" $line
            }
            default {
                # CLASS, WIDTH, VIA and the like place no pin shape
            }
        }
    }
    next $what
    return $shapes
}

proc ::pin_map::read_pin {name line} {
    set pin [dict create name $name direction "" use "" shapes {} ports 0 line $line]
    while {1} {
        set line [line]
        if {[peek] eq "PORT"} {
            next "PIN $name"
            dict incr pin ports
            set shapes [read_port $name]
            if {![llength $shapes]} {
                fail "PIN $name: a PORT with no RECT" $line
            }
            dict lappend pin shapes {*}$shapes
            continue
        }
        set words [statement_or_end $name "PIN $name"]
        switch -- [lindex $words 0] {
            END {
                break
            }
            DIRECTION {
                dict set pin direction [string tolower [join [lrange $words 1 end]]]
            }
            USE {
                dict set pin use [string tolower [lindex $words 1]]
            }
            default {
                # SHAPE, ANTENNA*, PROPERTY and the like
            }
        }
    }
    if {![dict get $pin ports]} {
        fail "PIN $name has no PORT" [dict get $pin line]
    }
    return $pin
}

proc ::pin_map::read_macro {name line} {
    set macro [dict create name $name origin {0.0 0.0} size {} pins {} line $line]
    while {1} {
        set line [line]
        switch -- [peek] {
            PIN {
                next "MACRO $name"
                set pin [next "MACRO $name"]
                if {[lsearch -exact [lmap p [dict get $macro pins] {dict get $p name}] $pin] >= 0} {
                    fail "PIN $pin appears twice" $line
                }
                dict lappend macro pins [read_pin $pin $line]
                continue
            }
            OBS - DENSITY {
                set block [next "MACRO $name"]
                skip_block "$block of MACRO $name" ""
                continue
            }
        }
        set words [statement_or_end $name "MACRO $name"]
        switch -- [lindex $words 0] {
            END {
                break
            }
            ORIGIN {
                if {[llength $words] != 3} {
                    fail "MACRO $name: ORIGIN needs two numbers, it has '[join [lrange $words 1 end]]'" $line
                }
                dict set macro origin [list [number [lindex $words 1] ORIGIN $line] [number [lindex $words 2] ORIGIN $line]]
            }
            SIZE {
                if {[llength $words] != 4 || [lindex $words 2] ne "BY"} {
                    fail "MACRO $name: SIZE needs 'width BY height', it has '[join [lrange $words 1 end]]'" $line
                }
                set width [number [lindex $words 1] SIZE $line]
                set height [number [lindex $words 3] SIZE $line]
                if {$width <= 0 || $height <= 0} {
                    fail "MACRO $name: SIZE $width BY $height is not a box" $line
                }
                dict set macro size [list $width $height]
            }
            default {
                # CLASS, FOREIGN, SYMMETRY, SITE, PROPERTY and the like
            }
        }
    }
    if {![llength [dict get $macro size]]} {
        fail "MACRO $name has no SIZE" [dict get $macro line]
    }
    if {![llength [dict get $macro pins]]} {
        fail "MACRO $name has no PIN" [dict get $macro line]
    }
    return $macro
}

# The named macro of a LEF file, or its only one
proc ::pin_map::read_lef {file {wanted ""}} {
    variable path $file
    if {![file isfile $file] || ![file readable $file]} {
        error "pin_map: cannot read '$file'"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    tokenize $text
    set macros [dict create]
    while {[more]} {
        set line [line]
        set word [next "the library"]
        switch -- $word {
            MACRO {
                set name [next MACRO]
                dict set macros $name [read_macro $name $line]
            }
            UNITS {
                read_units
            }
            LAYER - VIA - VIARULE - SITE - NONDEFAULTRULE - ARRAY {
                set name [next $word]
                skip_block "$word $name" $name
            }
            PROPERTYDEFINITIONS - SPACING {
                skip_block $word $word
            }
            BEGINEXT {
                while {[next BEGINEXT] ne "ENDEXT"} {}
            }
            END {
                set closing [next END]
                if {$closing ne "LIBRARY"} {
                    fail "'END $closing' outside any block" $line
                }
                break
            }
            default {
                # VERSION, BUSBITCHARS, DIVIDERCHAR, NOWIREEXTENSIONATPIN and
                # other one-statement settings
                if {$word ne ";"} {
                    statement "the statement $word"
                }
            }
        }
    }
    if {![dict size $macros]} {
        fail "no MACRO"
    }
    if {$wanted eq ""} {
        if {[dict size $macros] > 1} {
            fail "[dict size $macros] MACROs ([join [dict keys $macros]]); name the one to map"
        }
        set wanted [lindex [dict keys $macros] 0]
    }
    if {![dict exists $macros $wanted]} {
        fail "no MACRO $wanted, only [join [dict keys $macros]]"
    }
    return [dict get $macros $wanted]
}

proc ::pin_map::rank {layer} {
    variable stack
    return [lsearch -exact $stack $layer]
}

# Each pin placed: {name direction use layer x y edge shapes all}, x and y
# from the macro's origin, shapes the number the position is taken from and
# all the pin's number of shapes
proc ::pin_map::place {macro} {
    lassign [dict get $macro origin] ox oy
    lassign [dict get $macro size] width height
    # half a database unit at the finest LEF grid
    set slack 0.000025
    set placed {}
    foreach pin [dict get $macro pins] {
        set name [dict get $pin name]
        set shapes [dict get $pin shapes]
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            if {$x1 + $ox < -$slack || $y1 + $oy < -$slack || $x2 + $ox > $width + $slack || $y2 + $oy > $height + $slack} {
                fail "PIN $name: RECT $x1 $y1 $x2 $y2 on $layer lies outside the SIZE box (ORIGIN $ox $oy, SIZE $width BY $height)"
            }
        }
        # the topmost layer; among unranked layers, the first in the file
        set top [lindex $shapes 0 0]
        foreach shape $shapes {
            if {[rank [lindex $shape 0]] > [rank $top]} {
                set top [lindex $shape 0]
            }
        }
        set used [lsearch -all -inline -index 0 -exact $shapes $top]

        # A pin whose shapes reach two or more edges (a supply brought out
        # twice) gets a row for each edge; otherwise one row for the pin
        set by_edge [dict create]
        foreach shape $used {
            dict lappend by_edge [lindex [locate [list $shape] $ox $oy $width $height $slack] 2] $shape
        }
        set groups [list $used]
        if {[dict size $by_edge] > 1 && ![dict exists $by_edge inside]} {
            set groups [dict values $by_edge]
        }
        foreach group $groups {
            lassign [locate $group $ox $oy $width $height $slack] x y edge
            lappend placed [list $name [dict get $pin direction] [dict get $pin use] $top $x $y $edge \
                [llength $group] [expr {[llength $groups] > 1 ? 1 : [llength $shapes]}]]
        }
    }
    return $placed
}

# Position and edge of a group of shapes: their box's centre, or where
# they meet the edge of the SIZE box that they reach, since that is where
# the integrator connects; shapes that reach no edge are inside
proc ::pin_map::locate {shapes ox oy width height slack} {
    set left [tcl::mathfunc::min {*}[lmap s $shapes {lindex $s 1}]]
    set bottom [tcl::mathfunc::min {*}[lmap s $shapes {lindex $s 2}]]
    set right [tcl::mathfunc::max {*}[lmap s $shapes {lindex $s 3}]]
    set upper [tcl::mathfunc::max {*}[lmap s $shapes {lindex $s 4}]]
    set x [expr {($left + $right) / 2.0 + $ox}]
    set y [expr {($bottom + $upper) / 2.0 + $oy}]
    set edge left
    set nearest [expr {$left + $ox}]
    foreach {side distance} [list right [expr {$width - $right - $ox}] \
        bottom [expr {$bottom + $oy}] top [expr {$height - $upper - $oy}]] {
        if {$distance < $nearest - 1e-9} {
            set edge $side
            set nearest $distance
        }
    }
    if {$nearest > $slack} {
        return [list $x $y inside]
    }
    switch $edge {
        left {set x 0.0}
        right {set x $width}
        bottom {set y 0.0}
        top {set y $height}
    }
    return [list $x $y $edge]
}

proc ::pin_map::coordinate {value} {
    set text [format %.3f $value]
    # no minus zero from rounding
    if {$text eq "-0.000"} {
        set text 0.000
    }
    return $text
}

# The table, the size line and, where a pin has several shapes, the note
proc ::pin_map::document {macro} {
    set rows {}
    set several {}
    foreach placed [place $macro] {
        lassign $placed name direction use layer x y edge used all
        foreach cell {direction use} {
            if {[set $cell] eq ""} {
                set $cell "not set"
            }
        }
        lappend rows [list $name $direction $use $layer [coordinate $x] [coordinate $y] $edge]
        if {$all > 1} {
            lappend several "$name ($used on $layer of $all)"
        }
    }
    set text [rst::list_table {Name Direction Use Layer {x (um)} {y (um)} Edge} $rows]
    lassign [dict get $macro size] width height
    append text "Macro [dict get $macro name]: [format %.3f $width] x [format %.3f $height] um\
        (SIZE), area [format %.2f [expr {$width * $height}]] um^2. Positions are\
        from the origin, the lower-left corner of the SIZE box, and a pin that reaches an\
        edge is placed where it meets it.\n"
    if {[llength $several]} {
        append text "\n" [rst::paragraph "Pins drawn as more than one shape, placed at the centre\
            of their shapes on the layer given: [join $several {, }]."]
    }
    return $text
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh views/pin_map.tcl MACRO.lef ?MACRO_NAME?"
        exit 2
    }
    if {[catch {puts [string trimright [pin_map::document [pin_map::read_lef {*}$argv]]]} message]} {
        puts stderr $message
        exit 1
    }
}
