# Current DAC: 21 mirror cells in a common-centroid array of 3 rows by 7, each cell's switch above it

set vco_core_drawing 1
source [file join [file dirname [info script]] varactor_section.tcl]

# Bit of each cell, bottom row first (b = the six base cells). The array is
# point-symmetric about the centre cell, so every bit's centroid is the
# array's centre.
set rows {
    {b 3 2 3 1 3 b}
    {2 3 b 0 b 3 2}
    {b 3 1 3 2 3 b}
}

# Every generator instance keeps its own guard ring, 0.5 um clear of the
# next, since Magic refuses tap and implant that overlap between subcells.
set cell_pitch 8.4
set row_pitch 18.0
set switch_lift 6.5
set finger_pitch 0.79

# gate lines above each row's switches, one track each
set line_of {b 0 0 1 1 2 2 3 3 4}
set line_net {vdd cur0 cur1 cur2 cur3}
set line_base 8.8

# spines (metal4) at the sides of the array
set spine {
    vbn {-40.6 -40.0} tail_left {-39.0 -37.0} vss_left {-36.0 -34.0}
    vss_right {34.0 36.0} tail_right {37.0 39.0}
    vdd {40.0 40.6} cur0 {41.0 41.6} cur1 {42.0 42.6} cur2 {43.0 43.6} cur3 {44.0 44.6}
}
set spine_bottom -24.5
set spine_top 30.5

proc spine_x {net index} {
    return [lindex [dict get $::spine $net] $index]
}

proc line_y {y line} {
    return [expr {$y + $::line_base + 0.8 * $line}]
}

# mcon column on a ring side, strapped in metal1 and via1 to the vss strap
proc ring_tie {x y} {
    for {set tie 0} {$tie < 9} {incr tie} {
        set ty [expr {$y - 3.4 + 0.36 * $tie}]
        paint_rect mcon [expr {$x - 0.085}] $ty [expr {$x + 0.085}] [expr {$ty + 0.17}]
    }
    paint_rect metal1 [expr {$x - 0.145}] [expr {$y - 3.5}] [expr {$x + 0.145}] [expr {$y - 0.3}]
    via via1 [expr {$x - 0.13}] [expr {$y - 3.3}] [expr {$x + 0.13}] [expr {$y - 0.5}]
}

# One cell: mirror of 8 fingers centred at (x, y), and its switch turned on
# its side above it
proc dac_cell {suffix bit x y} {
    set pitch $::finger_pitch
    place sky130_fd_pr__nfet_01v8 M$suffix $x $y 0 0 w 7.5 l 0.5 nf 8
    set yc [expr {$y + $::switch_lift}]
    place sky130_fd_pr__nfet_01v8 S$suffix $x $yc 1 0 w 5 l 0.15 nf 2

    # switch ring onto the mirror ring in li
    foreach side {-1 1} {
        paint_rect li [expr {$x + $side * 3.2}] [expr {$y + 4.5}] [expr {$x + $side * 3.37}] [expr {$yc - 1.05}]
    }

    # mirror gates: contact rows joined, the bottom one down to the vbn line
    paint_rect metal1 [expr {$x - 2.995}] [expr {$y + 3.91}] [expr {$x + 2.995}] [expr {$y + 4.14}]
    paint_rect metal1 [expr {$x - 2.995}] [expr {$y - 4.14}] [expr {$x + 2.995}] [expr {$y - 3.91}]
    paint_rect metal1 [expr {$x + 0.205}] [expr {$y - 4.51}] [expr {$x + 0.585}] [expr {$y - 3.91}]
    via via1 [expr {$x + 0.265}] [expr {$y - 4.45}] [expr {$x + 0.525}] [expr {$y - 4.19}]
    paint_rect metal2 [expr {$x + 0.205}] [expr {$y - 5.3}] [expr {$x + 0.585}] [expr {$y - 4.13}]

    # even stripes are sources (vss), odd ones drains
    for {set stripe 0} {$stripe <= 8} {incr stripe} {
        set sx [expr {$x + ($stripe - 4) * $pitch}]
        if {$stripe % 2} {
            via via1 [expr {$sx - 0.13}] [expr {$y + 0.4}] [expr {$sx + 0.13}] [expr {$y + 3.4}]
        } else {
            via via1 [expr {$sx - 0.13}] [expr {$y - 3.4}] [expr {$sx + 0.13}] [expr {$y - 0.4}]
        }
    }
    paint_rect metal2 [expr {$x - 2.6}] [expr {$y + 0.2}] [expr {$x + 2.6}] [expr {$y + 3.56}]
    via via2 [expr {$x - 2.9}] [expr {$y - 3.3}] [expr {$x + 2.9}] [expr {$y - 0.5}]

    # switch sources down to the mirror drains, switch drain up to the tail bus
    foreach dy {0.48 -0.48} {
        via via1 [expr {$x - 2.4}] [expr {$yc + $dy - 0.13}] [expr {$x - 0.6}] [expr {$yc + $dy + 0.13}]
    }
    paint_rect metal2 [expr {$x - 2.46}] [expr {$y + 3.4}] [expr {$x - 0.54}] [expr {$yc + 0.67}]
    via via1 [expr {$x + 0.6}] [expr {$yc - 0.13}] [expr {$x + 2.4}] [expr {$yc + 0.13}]
    via via2 [expr {$x + 0.7}] [expr {$yc - 0.14}] [expr {$x + 2.3}] [expr {$yc + 0.14}]

    # The two switch gates have their contacts at opposite ends, so both
    # are brought up the sides and joined above the switch.
    set bar [expr {$y + 8.0}]
    paint_rect metal1 [expr {$x - 3.215}] [expr {$yc + 0.095}] [expr {$x - 2.66}] [expr {$yc + 0.385}]
    paint_rect metal1 [expr {$x - 3.215}] [expr {$yc + 0.095}] [expr {$x - 2.985}] [expr {$bar + 0.3}]
    paint_rect metal1 [expr {$x + 2.66}] [expr {$yc - 0.385}] [expr {$x + 3.215}] [expr {$yc - 0.095}]
    paint_rect metal1 [expr {$x + 2.985}] [expr {$yc - 0.385}] [expr {$x + 3.215}] [expr {$bar + 0.3}]
    paint_rect metal1 [expr {$x - 3.215}] $bar [expr {$x + 3.215}] [expr {$bar + 0.3}]
    via via1 [expr {$x - 0.13}] [expr {$bar + 0.02}] [expr {$x + 0.13}] [expr {$bar + 0.28}]
    set ly [line_y $y [dict get $::line_of $bit]]
    paint_rect metal2 [expr {$x - 0.19}] [expr {$bar - 0.04}] [expr {$x + 0.19}] [expr {$ly + 0.26}]
    via via2 [expr {$x - 0.2}] [expr {$ly - 0.2}] [expr {$x + 0.2}] [expr {$ly + 0.2}]
}

# End dummy of two fingers, every terminal on vss
proc dummy {name x y} {
    set pitch $::finger_pitch
    place sky130_fd_pr__nfet_01v8 $name $x $y 0 0 w 7.5 l 0.5 nf 2
    paint_rect metal1 [expr {$x - 0.905}] [expr {$y + 3.6}] [expr {$x + 0.905}] [expr {$y + 4.14}]
    foreach stripe {-1 0 1} {
        set sx [expr {$x + $stripe * $pitch}]
        via via1 [expr {$sx - 0.13}] [expr {$y - 3.4}] [expr {$sx + 0.13}] [expr {$y - 0.4}]
    }
}

load current_dac -force

set names [dict create b {b 0} 0 {0 0} 1 {1 0} 2 {2 0} 3 {3 0}]
set dummy_x [expr {3 * $cell_pitch + 3.94 + 0.5 + 1.57}]

foreach bits $rows row {0 1 2} {
    set y [expr {($row - 1) * $row_pitch}]

    foreach bit $bits column {0 1 2 3 4 5 6} {
        set x [expr {($column - 3) * $cell_pitch}]
        lassign [dict get $names $bit] prefix count
        dac_cell $prefix$count $bit $x $y
        dict set names $bit [list $prefix [incr count]]
    }
    dummy D${row}l -$dummy_x $y
    dummy D${row}r $dummy_x $y

    # both ring sides of every device tied to vss
    foreach column {0 1 2 3 4 5 6} {
        set x [expr {($column - 3) * $cell_pitch}]
        ring_tie [expr {$x - 3.73}] $y
        ring_tie [expr {$x + 3.73}] $y
    }
    foreach x [list -$dummy_x $dummy_x] {
        ring_tie [expr {$x - 1.36}] $y
        ring_tie [expr {$x + 1.36}] $y
    }

    # vss strap and bus, tail bus
    paint_rect metal2 [expr {-$dummy_x - 1.6}] [expr {$y - 3.56}] [expr {$dummy_x + 1.6}] [expr {$y - 0.2}]
    paint_rect metal3 [spine_x vss_left 0] [expr {$y - 4.2}] [spine_x vss_right 1] [expr {$y - 0.3}]
    paint_rect metal3 [spine_x tail_left 0] [expr {$y + 0.3}] [spine_x tail_right 1] [expr {$y + 6.45}]
    foreach net {vss_left vss_right} {
        via via3 [expr {[spine_x $net 0] + 0.1}] [expr {$y - 4.0}] [expr {[spine_x $net 1] - 0.1}] [expr {$y - 0.5}]
    }
    foreach net {tail_left tail_right} {
        via via3 [expr {[spine_x $net 0] + 0.1}] [expr {$y + 0.5}] [expr {[spine_x $net 1] - 0.1}] [expr {$y + 6.25}]
    }

    # vbn line under the row, out to its spine
    set left [spine_x vbn 0]
    paint_rect metal2 $left [expr {$y - 5.3}] [expr {3 * $cell_pitch + 0.585}] [expr {$y - 4.9}]
    via via2 [expr {$left + 0.1}] [expr {$y - 5.3}] [expr {$left + 0.5}] [expr {$y - 4.9}]
    via via3 [expr {$left + 0.1}] [expr {$y - 5.3}] [expr {$left + 0.5}] [expr {$y - 4.9}]

    # gate lines out to their spines
    foreach net $line_net line {0 1 2 3 4} {
        set ly [line_y $y $line]
        set right [spine_x $net 1]
        paint_rect metal3 [expr {-3 * $cell_pitch - 0.26}] [expr {$ly - 0.2}] $right [expr {$ly + 0.2}]
        via via3 [expr {$right - 0.5}] [expr {$ly - 0.2}] [expr {$right - 0.1}] [expr {$ly + 0.2}]
    }
}

foreach net [dict keys $spine] {
    paint_rect metal4 [spine_x $net 0] $spine_bottom [spine_x $net 1] $spine_top
}

# ports, in the schematic's order
set foot [expr {$spine_bottom + 1.0}]
foreach {name net} {tail tail_right vbn vbn cur0 cur0 cur1 cur1 cur2 cur2 cur3 cur3 vdd vdd vss vss_left} {
    pin $name metal4 [spine_x $net 0] $spine_bottom [spine_x $net 1] $foot
}

select top cell
drc catchup
puts "DRC count: [drc list count total]"
file mkdir build/layout
cd build/layout
gds write current_dac
quit -noprompt
