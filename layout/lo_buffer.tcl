# LO buffer: input pair in an ABBA row about x = 0, loads above, tail mirror below

set vco_core_drawing 1
source [file join [file dirname [info script]] varactor_section.tcl]

# pair row: A is M1 (inp, lon) on the outside, B is M2 (inn, lop) inside
set pair_x {B 1.05 A 3.15}

# metal3 buses (y of the lower edge) and their half lengths
set bus {lop 2.6 lon 3.4 inn -2.45 inp -3.15}
set bus_end {lop 2.19 lon 3.35 inn 2.3 inp 4.4}
set tail_bus {-4.8 -4.3}

# tail mirror: four nf 12 blocks, two columns of rings on the axis
set tail_x 5.31
set tail_y {-8.3 -13.87}
set tail_source {-4.74 -3.16 -1.58 0.0 1.58 3.16 4.74}
set tail_drain {-3.95 -2.37 -0.79 0.79 2.37 3.95}

# loads side by side, sharing their ring on the axis
set load_x 1.99
set load_y 8.0

# vss frame
set ring_x 10.62
set bottom_ring -16.655
set top_ring [expr {$load_y + 3.42}]

# Geometry of the pair is written for the right half (x > 0) and drawn with
# x scaled by side, so the left half is its exact mirror.
proc hrect {layer x1 y1 x2 y2} {
    paint_rect $layer [expr {$::side * $x1}] $y1 [expr {$::side * $x2}] $y2
}

proc hvia {level x1 y1 x2 y2} {
    via $level [expr {$::side * $x1}] $y1 [expr {$::side * $x2}] $y2
}

# mcon ties along a strip of tap li, horizontal or vertical
proc ties {x1 y1 x2 y2} {
    set pitch 0.5
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        for {set x $x1} {$x <= $x2 + 1e-6} {set x [expr {$x + $pitch}]} {
            paint_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        for {set y $y1} {$y <= $y2 + 1e-6} {set y [expr {$y + $pitch}]} {
            paint_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
}

# One nf 2 pair device at cx. Its two gates are contacted on opposite
# sides, so a metal1 loop through the outer ring column joins them.
proc pair_device {name cx gate drain} {
    set mirror [expr {$::side < 0}]
    place sky130_fd_pr__nfet_01v8_lvt $name [expr {$::side * $cx}] 0 0 $mirror w 2 l 0.15 nf 2

    # gates to the joint, then down to the gate bus
    set joint [expr {$cx + 1.05}]
    hrect metal1 [expr {$cx + 0.095}] 1.16 [expr {$joint + 0.15}] 1.39
    hrect metal1 [expr {$cx - 0.385}] -1.39 [expr {$joint + 0.15}] -1.16
    hrect metal1 [expr {$joint - 0.15}] -1.39 [expr {$joint + 0.15}] 1.39
    hvia via1 [expr {$joint - 0.13}] -0.45 [expr {$joint + 0.13}] -0.15
    set y [dict get $::bus $gate]
    hrect metal2 [expr {$joint - 0.15}] $y [expr {$joint + 0.15}] -0.15
    hvia via2 [expr {$joint - 0.14}] [expr {$y + 0.01}] [expr {$joint + 0.14}] [expr {$y + 0.29}]

    # drain up to its output bus
    set y [dict get $::bus $drain]
    hvia via1 [expr {$cx - 0.13}] 0.25 [expr {$cx + 0.13}] 0.85
    hrect metal2 [expr {$cx - 0.19}] 0.19 [expr {$cx + 0.19}] [expr {$y + 0.3}]
    hvia via2 [expr {$cx - 0.14}] [expr {$y + 0.01}] [expr {$cx + 0.14}] [expr {$y + 0.29}]

    # Both sources strapped across the drain and taken down the middle, so no
    # source line runs beside a gate line, which would load the tank.
    foreach sx [list [expr {$cx - 0.48}] [expr {$cx + 0.48}]] {
        hvia via1 [expr {$sx - 0.13}] -0.85 [expr {$sx + 0.13}] -0.25
    }
    hrect metal2 [expr {$cx - 0.67}] -0.91 [expr {$cx + 0.67}] -0.19
    lassign $::tail_bus low high
    hrect metal2 [expr {$cx - 0.19}] $low [expr {$cx + 0.19}] -0.19
    hvia via2 [expr {$cx - 0.14}] [expr {$low + 0.06}] [expr {$cx + 0.14}] [expr {$high - 0.06}]
}

drc off
load lo_buffer -force

# input pair
foreach side {1 -1} suffix {right left} {
    set ::side $side
    pair_device MB_$suffix [dict get $pair_x B] inn lop
    pair_device MA_$suffix [dict get $pair_x A] inp lon
}
set side 1

# pair and output buses
foreach net {inp inn lon} {
    set y [dict get $bus $net]
    set x [dict get $bus_end $net]
    paint_rect metal3 -$x $y $x [expr {$y + 0.3}]
}
# lop reaches its load on the right only
set y [dict get $bus lop]
paint_rect metal3 -1.25 $y [dict get $bus_end lop] [expr {$y + 0.3}]
paint_rect metal3 -[expr {$tail_x + 0.2}] [lindex $tail_bus 0] [expr {$tail_x + 0.2}] [lindex $tail_bus 1]

# pair ring ties
paint_rect metal1 -[expr {$ring_x + 0.17}] -1.93 [expr {$ring_x + 0.17}] -1.64
ties -4.0 -1.785 4.0 -1.785

# loads: R1 (lon) left, R2 (lop) right, vdd across the top heads
place sky130_fd_pr__res_high_po_2p85 R1 -$load_x $load_y 0 0 w 2.85 l 1.55
place sky130_fd_pr__res_high_po_2p85 R2 $load_x $load_y 0 0 w 2.85 l 1.55
paint_rect metal1 -3.395 [expr {$load_y + 0.675}] 3.395 [expr {$load_y + 2.72}]
foreach x [list -$load_x $load_x] net {lon lop} {
    set y [dict get $bus $net]
    via via1 [expr {$x - 0.13}] [expr {$load_y - 2.5}] [expr {$x + 0.13}] [expr {$load_y - 1.1}]
    paint_rect metal2 [expr {$x - 0.19}] $y [expr {$x + 0.19}] [expr {$load_y - 1.04}]
    via via2 [expr {$x - 0.14}] [expr {$y + 0.01}] [expr {$x + 0.14}] [expr {$y + 0.29}]
}
paint_rect metal1 -[expr {$ring_x + 0.17}] [expr {$top_ring - 0.145}] [expr {$ring_x + 0.17}] [expr {$top_ring + 0.145}]
ties -3.8 $top_ring 3.8 $top_ring

# tail mirror
foreach cy $tail_y row {upper lower} {
    foreach cx [list -$tail_x $tail_x] column {left right} {
        place sky130_fd_pr__nfet_01v8 Mt_${row}_$column $cx $cy 0 0 w 4 l 0.5 nf 12
        foreach sx $tail_source {
            set x [expr {$cx + $sx}]
            via via1 [expr {$x - 0.13}] [expr {$cy - 1.5}] [expr {$x + 0.13}] [expr {$cy - 0.5}]
        }
        foreach dx $tail_drain {
            set x [expr {$cx + $dx}]
            via via1 [expr {$x - 0.13}] [expr {$cy + 0.5}] [expr {$x + 0.13}] [expr {$cy + 1.5}]
        }

        # sources out to the vss column, drains onto the trunk up to the tail bus
        set outer [expr {$cx < 0 ? -$ring_x : $ring_x}]
        set inner [expr {$cx < 0 ? -0.38 : 0.38}]
        paint_rect metal2 $inner [expr {$cy - 1.56}] $outer [expr {$cy - 0.44}]
        via via1 [expr {$outer - 0.13}] [expr {$cy - 1.5}] [expr {$outer + 0.13}] [expr {$cy - 0.5}]
        paint_rect metal2 [expr {$cx - 4.14}] [expr {$cy + 0.44}] [expr {$cx + 4.14}] [expr {$cy + 1.56}]
        via via2 [expr {$cx - 0.14}] [expr {$cy + 0.6}] [expr {$cx + 0.14}] [expr {$cy + 1.4}]
    }

    # gate bars across both blocks, tied on the axis
    foreach edge {1 -1} {
        set y [expr {$cy + $edge * 2.275}]
        paint_rect metal1 -9.885 [expr {$y - 0.115}] 9.885 [expr {$y + 0.115}]
        via via1 -0.13 [expr {$y - 0.13}] 0.13 [expr {$y + 0.13}]
    }
}
foreach x [list -$tail_x $tail_x] {
    paint_rect metal3 [expr {$x - 0.2}] [expr {[lindex $tail_y 1] + 0.54}] [expr {$x + 0.2}] [lindex $tail_bus 0]
}
paint_rect metal2 -0.15 -17.6 0.15 [expr {[lindex $tail_y 0] + 2.405}]

# vss frame: tail ring columns and bottom row, joined to the pair and load rails
foreach x [list -$ring_x $ring_x] {
    paint_rect metal1 [expr {$x - 0.17}] [expr {$bottom_ring - 0.145}] [expr {$x + 0.17}] [expr {$top_ring + 0.145}]
    ties $x [expr {$bottom_ring + 0.4}] $x [expr {[lindex $tail_y 0] + 2.4}]
}
paint_rect metal1 -[expr {$ring_x + 0.17}] [expr {$bottom_ring - 0.145}] [expr {$ring_x + 0.17}] [expr {$bottom_ring + 0.145}]
ties -10.4 $bottom_ring 10.4 $bottom_ring

# ports, in the schematic's order
pin inp metal3 -4.4 -3.15 -3.9 -2.85
pin inn metal3 1.8 -2.45 2.3 -2.15
pin lop metal3 1.69 2.6 2.19 2.9
pin lon metal3 -3.35 3.4 -2.85 3.7
pin vbuf metal2 -0.15 -17.6 0.15 -17.1
pin vdd metal1 -0.5 [expr {$load_y + 1.2}] 0.5 [expr {$load_y + 2.2}]
pin vss metal1 -10.79 [expr {$bottom_ring - 0.145}] -9.79 [expr {$bottom_ring + 0.145}]

select top cell
drc on
drc catchup
puts "DRC count: [drc list count total]"
file mkdir build/layout
cd build/layout
gds write lo_buffer
quit -noprompt
