# Band bank drawing, outp half on the left and its mirror image (outn) on the right

set pitch 7.5
set bit_of_row {0 1 1 2 2 2 2}
set bus_x {-0.63 0.0 0.63}

# The switch of a row is two nf 5 halves turned on their side, so its twelve
# source and drain stripes run across the axis. Each bn stripe lies one
# stripe above a bp stripe, and the bn wiring is the mirror image of the bp
# wiring lifted by one stripe pitch.
set half_offset 1.77
set stripe_pitch 0.48
set bp_stripes {-2.97 -2.01 -1.05 0.57 1.53 2.49}
set stripe_end 1.25
set tooth_end -0.1
set plate_inner -1.365
set plate_outer -2.90
set cap_x -3.92
set cap_edge [expr {$cap_x - 2.58}]

# resistor column, one cell a bit with both terminals on its bottom heads
set resistor_x -10.455
set resistor_y {5.7475 23.5375 43.2475}
set head_y 7.2475
set segment_pitch 0.83
set ring_x 3.645

# one inverter a bit under the array, bit 0 on top
set inverter_y {-6.0 -9.03 -12.06}
set complement_x {-14.9 -15.5 -16.1}

set bottom_rail {-4.30 -3.80}
set top_rail {52.6 53.0}
set foot -14.0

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

# Via area with the metal overlaps of Magic's rules: the directional ones
# along x or y, and metal3 all round a via2.
proc via {side type x1 y1 x2 y2 {along x}} {
    set grow [dict get {mcon 0.06 via1 0.03 via2 0.045} $type]
    lassign [expr {$along eq "x" ? [list $grow 0] : [list 0 $grow]}] dx dy
    set metals [dict get {mcon metal1 via1 {metal1 metal2} via2 metal2} $type]
    foreach layer $metals {
        half $side $layer [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
    if {$type eq "via2"} {
        half $side metal3 [expr {$x1 - 0.025}] [expr {$y1 - 0.025}] [expr {$x2 + 0.025}] [expr {$y2 + 0.025}]
    }
    half $side $type $x1 $y1 $x2 $y2
}

# via1 and via2 stacked on one spot, from metal1 to metal3
proc stack {side x y} {
    via $side via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via $side via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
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

# mcon ties along a strip of li
proc ties {side x1 y1 x2 y2} {
    if {$x2 - $x1 > $y2 - $y1} {
        set count [expr {int(($x2 - $x1 - 0.17) / 0.36) + 1}]
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$x1 + 0.085 + 0.36 * $i}]
            set y [expr {($y1 + $y2) / 2.0}]
            half $side mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    } else {
        set count [expr {int(($y2 - $y1 - 0.17) / 0.36) + 1}]
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {$y1 + 0.085 + 0.36 * $i}]
            half $side mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
}

set unit_cap [generate sky130::sky130_fd_pr__cap_mim_m3_1 w 3.3 l 3.3]
set switch_half [generate sky130::sky130_fd_pr__nfet_01v8_lvt w 2.5 l 0.15 nf 5]
set resistor [generate sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 12.5 nx 8]
set inverter_n [generate sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15]
set inverter_p [generate sky130::sky130_fd_pr__pfet_01v8 w 0.84 l 0.15]

set last_row [expr {[llength $bit_of_row] - 1}]
set top_y [expr {$last_row * $pitch}]

# unit rows: switch on the axis, a MIM each side
for {set row 0} {$row <= $last_row} {incr row} {
    set y [expr {$row * $pitch}]
    set bit [lindex $bit_of_row $row]
    set bus [lindex $bus_x $bit]

    foreach dy [list $half_offset -$half_offset] {
        getcell $switch_half 90 child 0 0 parent 0 [expr {$y + $dy}]
    }

    foreach side {p n} {
        place $unit_cap $side $cap_x $y
        set lift [expr {$side eq "n" ? $stripe_pitch : 0}]

        # Via1 and the teeth cover only the own side's half of each stripe.
        # Full-length teeth formed a comb with the other plate's teeth, worth
        # about 2 fF of bp-bn coupling a unit, while metal1 carries the other
        # half of the stripe for well under an ohm.
        foreach stripe $bp_stripes {
            set ys [expr {$y + $stripe + $lift}]
            half $side metal1 -$stripe_end [expr {$ys - 0.13}] [expr {$tooth_end + 0.03}] [expr {$ys + 0.13}]
            via $side via1 [expr {0.055 - $stripe_end}] [expr {$ys - 0.13}] $tooth_end [expr {$ys + 0.13}]
            half $side metal2 $plate_inner [expr {$ys - 0.13}] [expr {$tooth_end + 0.03}] [expr {$ys + 0.13}]
        }

        # plate beside the switch, via2 over all of it up to the MIM's metal3
        set low [expr {$y + [lindex $bp_stripes 0] + $lift - 0.13}]
        set high [expr {$y + [lindex $bp_stripes end] + $lift + 0.13}]
        half $side metal2 $plate_outer $low $plate_inner $high
        half $side metal3 [expr {$plate_outer - 0.025}] $low [expr {$plate_inner + 0.025}] $high
        via $side via2 $plate_outer [expr {$low + 0.045}] $plate_inner [expr {$high - 0.045}] y

        # plates of the next row of the same bit joined straight up
        if {$row < $last_row && [lindex $bit_of_row [expr {$row + 1}]] == $bit} {
            half $side metal3 [expr {$plate_outer - 0.025}] $high [expr {$plate_inner + 0.025}] [expr {$low + $pitch}]
        }
    }

    # gate bars down both ends, with straps over and under to the band bus
    rect metal1 -1.64 [expr {$y - 3.50}] -1.41 [expr {$y + 3.50}]
    rect metal1 1.41 [expr {$y - 3.50}] 1.64 [expr {$y + 3.50}]
    foreach edge {1 -1} {
        set strap_y [expr {$y + $edge * 3.37}]
        rect metal1 -1.64 [expr {$strap_y - 0.13}] 1.64 [expr {$strap_y + 0.13}]
        via p via1 [expr {$bus - 0.13}] [expr {$strap_y - 0.13}] [expr {$bus + 0.13}] [expr {$strap_y + 0.13}]
        set pad_y [expr {$strap_y + $edge * 0.01}]
        via p via2 [expr {$bus - 0.14}] [expr {$pad_y - 0.14}] [expr {$bus + 0.14}] [expr {$pad_y + 0.14}]
    }

    # rings of neighbouring rows merged into one tap
    if {$row < $last_row} {
        rect psd -2.12 [expr {$y + 3.455}] 2.12 [expr {$y + $pitch - 3.455}]
        rect li -2.12 [expr {$y + 3.455}] 2.12 [expr {$y + $pitch - 3.455}]
    }
}

# band buses down the axis to the inverters and the ports
for {set bit 0} {$bit < 3} {incr bit} {
    set x [lindex $bus_x $bit]
    rect metal3 [expr {$x - 0.165}] $foot [expr {$x + 0.165}] [expr {$top_y + 3.545}]
}

# tank nodes on the top plates, matched m4 the full height
foreach side {p n} {
    half $side metal4 -6.105 -1.455 -3.195 [lindex $top_rail 1]
}

# switch rings tied at the bottom and top of the array
foreach {inner outer rail_low rail_high} [list -3.455 -4.18 {*}$bottom_rail \
        [expr {$top_y + 3.455}] [expr {$top_y + 4.18}] [expr {$top_y + 3.80}] [expr {$top_y + 4.30}]] {
    rect li -2.12 [expr {min($inner, $outer)}] 2.12 [expr {max($inner, $outer)}]
    set tie_y [expr {$outer + ($inner > $outer ? 0.21 : -0.21)}]
    ties p -2.0 [expr {$tie_y - 0.085}] 2.0 [expr {$tie_y + 0.085}]
    rect metal1 -2.12 $rail_low 2.12 $rail_high
}
rect metal1 -0.3 [expr {$top_y + 4.30}] 0.3 [lindex $top_rail 0]

# Resistors of eight 12.5 um segments in series, so that the three of a half
# stack in one column beside the MIMs and each bp tap stays short. The bp end
# is the inner bottom head and the complement the outer one.
foreach side {p n} {
    for {set bit 0} {$bit < 3} {incr bit} {
        set yc [lindex $resistor_y $bit]
        place $resistor $side $resistor_x $yc
        set near [expr {$yc - $head_y}]
        set far [expr {$yc + $head_y}]
        for {set segment 0} {$segment < 7} {incr segment} {
            set end [expr {$segment % 2 ? $near : $far}]
            set x [expr {$resistor_x + $segment_pitch * ($segment - 3.5)}]
            half $side metal1 [expr {$x - 0.125}] [expr {$end - 0.9}] [expr {$x + $segment_pitch + 0.125}] [expr {$end + 0.9}]
        }

        # bp head up to the MIM's bottom plate of the nearest row
        set inner_x [expr {$resistor_x + $segment_pitch * 3.5}]
        stack $side $inner_x $near
        half $side metal3 [expr {$inner_x - 0.165}] [expr {$near - 0.165}] $cap_edge [expr {$near + 0.165}]

        # complement head out to its line at the column's outer edge
        set outer_x [expr {$resistor_x - $segment_pitch * 3.5}]
        set line_x [lindex $complement_x $bit]
        via $side via1 [expr {$outer_x - 0.13}] [expr {$near - 0.13}] [expr {$outer_x + 0.13}] [expr {$near + 0.13}] y
        half $side metal2 [expr {$line_x - 0.15}] [expr {$near - 0.16}] [expr {$outer_x + 0.13}] [expr {$near + 0.16}]

        # ring ties on the outer side
        ties $side [expr {$resistor_x - $ring_x - 0.085}] [expr {$yc - 8.81}] [expr {$resistor_x - $ring_x + 0.085}] [expr {$yc + 8.81}]
    }
    half $side metal1 [expr {$resistor_x - $ring_x - 0.15}] [lindex $bottom_rail 0] [expr {$resistor_x - $ring_x + 0.15}] [lindex $top_rail 1]
}

# vss rails across the bottom and the top
set rail_x [expr {-$resistor_x + $ring_x + 0.15}]
rect metal1 -$rail_x [lindex $bottom_rail 0] $rail_x [lindex $bottom_rail 1]
rect metal1 -$rail_x [lindex $top_rail 0] $rail_x [lindex $top_rail 1]

# inverters, nfet left and pfet right, sources strapped to their rings
for {set bit 0} {$bit < 3} {incr bit} {
    set y [lindex $inverter_y $bit]
    getcell $inverter_n child 0 0 parent -1.5 $y
    getcell $inverter_p child 0 0 parent 1.5 $y
    rect li -2.205 [expr {$y - 0.085}] -1.805 [expr {$y + 0.085}]
    rect li 1.805 [expr {$y - 0.085}] 2.205 [expr {$y + 0.085}]
    ties p -2.375 [expr {$y - 0.91}] -2.205 [expr {$y + 0.91}]
    ties p 2.205 [expr {$y - 1.165}] 2.375 [expr {$y + 1.165}]

    # gates from the band bus, the unused lower contacts grown to metal1's minimum area
    rect metal1 -1.645 [expr {$y + 0.37}] -1.355 [expr {$y + 0.855}]
    rect metal1 -1.645 [expr {$y - 0.75}] -1.355 [expr {$y - 0.37}]
    rect metal1 1.355 [expr {$y - 1.0}] 1.645 [expr {$y - 0.625}]
    rect metal1 -1.645 [expr {$y + 0.625}] 1.645 [expr {$y + 0.855}]
    stack p [lindex $bus_x $bit] [expr {$y + 0.74}]

    # drains to the complement line, out to both resistor columns
    rect metal1 -1.395 [expr {$y - 0.13}] 1.395 [expr {$y + 0.13}]
    via p via1 -0.13 [expr {$y - 0.13}] 0.13 [expr {$y + 0.13}]
    set line_x [lindex $complement_x $bit]
    rect metal2 [expr {$line_x - 0.15}] [expr {$y - 0.15}] [expr {-$line_x + 0.15}] [expr {$y + 0.15}]
    foreach side {p n} {
        set near [expr {[lindex $resistor_y $bit] - $head_y}]
        half $side metal2 [expr {$line_x - 0.15}] [expr {$y - 0.15}] [expr {$line_x + 0.15}] [expr {$near + 0.16}]
    }
}
rect metal1 -2.44 $foot -2.14 [lindex $bottom_rail 1]
rect metal1 2.14 $foot 2.44 [expr {[lindex $inverter_y 0] + 1.335}]

# ports, in the schematic's order
set label_y [expr {[lindex $top_rail 1] - 0.5}]
set ports [subst {
    outp  metal4 -6.105 $label_y -3.195 [lindex $top_rail 1]
    outn  metal4 3.195 $label_y 6.105 [lindex $top_rail 1]
    band0 metal3 -0.795 $foot -0.465 [expr {$foot + 0.4}]
    band1 metal3 -0.165 $foot 0.165 [expr {$foot + 0.4}]
    band2 metal3 0.465 $foot 0.795 [expr {$foot + 0.4}]
    vdd   metal1 2.14 $foot 2.44 [expr {$foot + 0.4}]
    vss   metal1 -2.44 $foot -2.14 [expr {$foot + 0.4}]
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
