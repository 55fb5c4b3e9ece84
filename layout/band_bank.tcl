# Band bank drawing, outp half on the left and its mirror image (outn) on the right

set pitch 4.75
set bit_of_row {0 1 1 2 2 2 2}
set bus_x {-0.7 0.0 0.7}
set resistor_x {-10.3 -14.9 -19.5}
set resistor_y [expr {3 * $pitch}]
set segment_x {-1.245 -0.415 0.415 1.245}
set cap_x -5.03
set edge 21.63

set sizes {mcon 0.17 via1 0.26 via2 0.28}

drc off
cellname rename (UNNAMED) band_bank
load band_bank
units microns

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# x is given for the outp half, and side n takes its mirror image
proc half {side layer x1 y1 x2 y2} {
    if {$side eq "n"} {
        lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
    }
    rect $layer $x1 $y1 $x2 $y2
}

# a contact with the directional metal overlap that Magic's rules ask
proc cut {side type x y {along y}} {
    set half [expr {[dict get $::sizes $type] / 2.0}]
    switch $type {
        via1 {
            lassign [expr {$along eq "y" ? {0 0.03} : {0.03 0}}] dx dy
            foreach layer {metal1 metal2} {
                half $side $layer [expr {$x - $half - $dx}] [expr {$y - $half - $dy}] [expr {$x + $half + $dx}] [expr {$y + $half + $dy}]
            }
        }
        via2 {
            half $side metal2 [expr {$x - $half}] [expr {$y - $half - 0.045}] [expr {$x + $half}] [expr {$y + $half + 0.045}]
            half $side metal3 [expr {$x - $half - 0.025}] [expr {$y - $half - 0.025}] [expr {$x + $half + 0.025}] [expr {$y + $half + 0.025}]
        }
    }
    half $side $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a kit generator's cell, drawn once and placed by getcell
proc generate {args} {
    set before [cellname list allcells]
    box values 0 0 0 0
    magic::gencell {*}[lrange $args 0 0] scratch {*}[lrange $args 1 end]
    select cell scratch
    delete
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0} {
            return $cell
        }
    }
}

proc place {cell side x y} {
    if {$side eq "n"} {
        getcell $cell h child 0 0 parent [expr {-$x}] $y
    } else {
        getcell $cell child 0 0 parent $x $y
    }
}

# mcon ties along a strip of the kit's li guard ring
proc ties {side x1 y1 x2 y2} {
    if {$x2 - $x1 > $y2 - $y1} {
        set count [expr {int(($x2 - $x1 - 0.17) / 0.36) + 1}]
        for {set i 0} {$i < $count} {incr i} {
            cut $side mcon [expr {$x1 + 0.085 + 0.36 * $i}] [expr {($y1 + $y2) / 2.0}]
        }
    } else {
        set count [expr {int(($y2 - $y1 - 0.17) / 0.36) + 1}]
        for {set i 0} {$i < $count} {incr i} {
            cut $side mcon [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.085 + 0.36 * $i}]
        }
    }
}

set unit_cap [generate sky130::sky130_fd_pr__cap_mim_m3_1 w 3.1 l 3.1]
set switch [generate sky130::sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 3]
set resistor [generate sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 25 nx 4]

set last_row [expr {[llength $bit_of_row] - 1}]
set top_y [expr {$last_row * $pitch}]

# unit rows: switch on the axis, a MIM each side
for {set row 0} {$row <= $last_row} {incr row} {
    set y [expr {$row * $pitch}]
    set bit [lindex $bit_of_row $row]
    set bus [lindex $bus_x $bit]

    getcell $switch child 0 0 parent 0 $y
    foreach side {p n} {
        place $unit_cap $side $cap_x $y
        half $side metal3 -2.55 [expr {$y - 0.75}] -1.745 [expr {$y + 0.75}]
    }

    # source and drain strips, 0 and 2 to bp, 1 and 3 to bn
    rect metal2 -2.05 [expr {$y + 0.25}] 0.37 [expr {$y + 0.65}]
    rect metal2 -0.37 [expr {$y - 0.65}] 2.05 [expr {$y - 0.25}]
    foreach x {-0.72 0.24} { cut p via1 $x [expr {$y + 0.45}] }
    foreach x {-0.24 0.72} { cut p via1 $x [expr {$y - 0.45}] }
    cut p via2 -1.91 [expr {$y + 0.45}]
    cut p via2 1.91 [expr {$y - 0.45}]

    # gates to the band bus, middle finger from the top, outer ones from below
    rect metal1 -0.2 [expr {$y + 1.16}] 0.2 [expr {$y + 1.39}]
    cut p via1 0 [expr {$y + 1.275}] x
    rect metal2 [expr {min(0, $bus) - 0.19}] [expr {$y + 1.095}] [expr {max(0, $bus) + 0.19}] [expr {$y + 1.74}]
    cut p via2 $bus [expr {$y + 1.55}]
    rect metal1 [expr {min(-0.625, $bus - 0.19)}] [expr {$y - 1.39}] [expr {max(0.625, $bus + 0.19)}] [expr {$y - 1.16}]
    cut p via1 $bus [expr {$y - 1.275}] x
    rect metal2 [expr {$bus - 0.19}] [expr {$y - 1.74}] [expr {$bus + 0.19}] [expr {$y - 1.095}]
    cut p via2 $bus [expr {$y - 1.55}]

    # switch ring ties
    ties p -0.805 [expr {$y + 1.70}] 0.805 [expr {$y + 1.87}]
    ties p -0.805 [expr {$y - 1.87}] 0.805 [expr {$y - 1.70}]
}

# band buses leave at the bottom
for {set bit 0} {$bit < 3} {incr bit} {
    set x [lindex $bus_x $bit]
    rect metal3 [expr {$x - 0.2}] -4.0 [expr {$x + 0.2}] [expr {$top_y + 2.0}]
}

# tank nodes on the top plates, matched m4 the full height
foreach side {p n} {
    half $side metal4 -7.115 -1.355 -4.405 [expr {$top_y + 3.5}]
}

# bottom plates of one bit joined outside the top-plate bus
foreach side {p n} {
    for {set bit 0} {$bit < 3} {incr bit} {
        set rows [lsearch -all $bit_of_row $bit]
        set low [expr {[lindex $rows 0] * $pitch - 0.75}]
        set high [expr {[lindex $rows end] * $pitch + 0.75}]
        half $side metal3 -8.2 $low -7.51 $high
    }
}

# resistors to vss, four 25 um segments in series, bp end on segment 3
foreach side {p n} {
    for {set bit 0} {$bit < 3} {incr bit} {
        set x [lindex $resistor_x $bit]
        place $resistor $side $x $resistor_y
        lassign [lmap dx $segment_x {expr {$x + $dx}}] x0 x1 x2 x3

        # ends at the bottom for bits 0 and 1, at the top for bit 2
        set top [expr {$bit == 2 ? 1 : -1}]
        set near_y [expr {$resistor_y + $top * 13.5}]
        set far_y [expr {$resistor_y - $top * 13.5}]
        half $side metal1 [expr {$x2 - 0.125}] [expr {$far_y - 0.9}] [expr {$x3 + 0.125}] [expr {$far_y + 0.9}]
        half $side metal1 [expr {$x1 - 0.125}] [expr {$near_y - 0.9}] [expr {$x2 + 0.125}] [expr {$near_y + 0.9}]
        half $side metal1 [expr {$x0 - 0.125}] [expr {$far_y - 0.9}] [expr {$x1 + 0.125}] [expr {$far_y + 0.9}]

        # segment 0 end to the column rail
        set rail_y [expr {$resistor_y + $top * 15.0}]
        half $side metal1 [expr {$x0 - 0.125}] [expr {min($near_y, $rail_y)}] [expr {$x0 + 0.125}] [expr {max($near_y, $rail_y)}]

        # segment 3 end up or down on m2, then m3 to the bit's nearest row
        set rows [lsearch -all $bit_of_row $bit]
        set row_y [expr {[lindex $rows [expr {$top > 0 ? "end" : 0}]] * $pitch}]
        cut $side via1 $x3 $near_y
        cut $side via2 $x3 $row_y
        half $side metal2 [expr {$x3 - 0.19}] [expr {min($near_y, $row_y) - 0.19}] [expr {$x3 + 0.19}] [expr {max($near_y, $row_y) + 0.19}]
        half $side metal3 [expr {$x3 - 0.2}] [expr {$row_y - 0.75}] -7.51 [expr {$row_y + 0.75}]

        # ring ties: the top and bottom edges
        foreach edge_y {15.06 -15.23} {
            set y1 [expr {$resistor_y + $edge_y}]
            ties $side [expr {$x - 1.55}] $y1 [expr {$x + 1.55}] [expr {$y1 + 0.17}]
        }
    }
}

# vss: column rails on the resistor rings, rails between rows, a strap down each half
foreach side {p n} {
    set low [expr {$resistor_y - 15.29}]
    set high [expr {$resistor_y + 15.29}]
    set bottom -2.46
    set top [expr {$top_y + 2.46}]
    half $side metal1 -$edge $low -8.0 [expr {$low + 0.29}]
    half $side metal1 -$edge [expr {$high - 0.29}] -8.0 $high
    half $side metal1 -$edge $low [expr {-$edge + 0.29}] $high
    set spine [expr {[lindex $resistor_x end] - 2.07}]
    ties $side $spine [expr {$low + 0.6}] [expr {$spine + 0.17}] [expr {$high - 0.6}]

    for {set row 0} {$row < $last_row} {incr row} {
        set y [expr {$row * $pitch}]
        half $side metal1 -3.3 [expr {$y + 1.64}] 0 [expr {$y + $pitch - 1.64}]
    }
    half $side metal1 -8.0 $bottom 0 -1.64
    half $side metal1 -8.0 [expr {$top_y + 1.64}] 0 $top
    half $side metal1 -8.0 [expr {min($bottom, $low)}] -2.8 [expr {max(-1.64, $low + 0.29)}]
    half $side metal1 -8.0 [expr {min($top_y + 1.64, $high - 0.29)}] -2.8 [expr {max($top, $high)}]
    half $side metal1 -3.3 $bottom -2.8 $top
}

# ports, in the schematic's order. Nothing in the bank uses vdd, so it is
# labelled on a stub of its own to keep the port that the schematic has.
set label_y [expr {$top_y + 3.0}]
set ports [subst {
    outp  metal4 -7.115 $label_y -4.405 [expr {$label_y + 0.5}]
    outn  metal4 4.405 $label_y 7.115 [expr {$label_y + 0.5}]
    band0 metal3 -0.9 -4.0 -0.5 -3.6
    band1 metal3 -0.2 -4.0 0.2 -3.6
    band2 metal3 0.5 -4.0 0.9 -3.6
    vdd   metal1 -0.25 $label_y 0.25 [expr {$label_y + 0.5}]
    vss   metal1 -21.0 [expr {$resistor_y + 15.0}] -20.5 [expr {$resistor_y + 15.29}]
}]
set index 0
foreach {name layer x1 y1 x2 y2} $ports {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr index]
}

select top cell
file mkdir build/layout
gds write build/layout/band_bank.gds
quit -noprompt
