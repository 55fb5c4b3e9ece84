# Varactor section cell (vco_varactor_section) and the drawing helpers that vco_core.tcl shares

snap internal

# microns to internal units (5 nm)
proc um {value} {
    return [expr {round($value * 200)}]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# A via with its two metals 0.06 um wider all round
proc via {level x1 y1 x2 y2} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach metal [dict get $metals $level] {
        paint_rect $metal [expr {min($x1, $x2) - 0.06}] [expr {min($y1, $y2) - 0.06}] \
            [expr {max($x1, $x2) + 0.06}] [expr {max($y1, $y2) + 0.06}]
    }
    paint_rect $level $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    paint_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Place a kit generator with its own origin at (x, y). Turns are clockwise
# quarter turns, done before the mirror about the vertical axis.
proc place {device name x y {turns 0} {mirror 0} args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    for {set turn 0} {$turn < $turns} {incr turn} {
        clockwise 90
    }
    if {$mirror} {
        sideways
    }

    # origin = centre of the abutment box less the turned centre of FIXED_BBOX
    set fixed [cellname property [instance list celldef $name] FIXED_BBOX]
    set cx [expr {([lindex $fixed 0] + [lindex $fixed 2]) / 2.0}]
    set cy [expr {([lindex $fixed 1] + [lindex $fixed 3]) / 2.0}]
    for {set turn 0} {$turn < $turns} {incr turn} {
        lassign [list $cy [expr {-$cx}]] cx cy
    }
    if {$mirror} {
        set cx [expr {-$cx}]
    }
    set abut [instance list abutment $name]
    set ox [expr {([lindex $abut 0] + [lindex $abut 2]) / 2.0 - $cx}]
    set oy [expr {([lindex $abut 1] + [lindex $abut 3]) / 2.0 - $cy}]
    set dx [expr {round([um $x] - $ox)}]
    set dy [expr {round([um $y] - $oy)}]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

# One section: 30 varactor fingers in one shared well, the block MIM over
# the row, and the bias resistor above the right end. Pins vtune, vvar and vss
# leave on metal2 at the right end (x = 18), and the source is the MIM's top
# plate (metal4).
proc draw_varactor_section {} {
    load vco_varactor_section -force
    set pitch 0.86
    set fingers 30

    # The generator gives each finger its own well by default, and the well
    # area is most of the capacitance from vx to vss. With dev_sub_dist 0 the
    # fingers share their taps and one well of half that area. The larger
    # sub_surround keeps the well 0.15 um past the gate contact heads
    # (varac.5), and the guard distances clear the ring from that well.
    place sky130_fd_pr__cap_var_lvt varactor 0 0 0 0 w 5 l 0.18 nf $fingers viagb 100 \
        dev_sub_dist 0 sub_surround 0.32 set_x_to_guard 0.6 set_y_to_guard 0.6
    place sky130_fd_pr__cap_mim_m3_1 block -1.8 7.45 0 0 w 22 l 22
    place sky130_fd_pr__res_high_po_0p35 bias 13.0 8.35 0 0 w 0.35 l 2.5 nx 2

    # gates: both rows of poly contacts onto one metal1 loop, out to vtune
    set first [expr {-($fingers - 1) / 2.0 * $pitch}]
    paint_rect metal1 [expr {$first - 0.145}] 2.66 14.8 2.89
    paint_rect metal1 [expr {$first - 0.145}] -2.89 14.8 -2.66
    paint_rect metal1 14.2 -2.89 14.8 2.89
    via via1 14.3 -0.25 14.7 0.25
    pin vtune metal2 14.2 -0.3 18.0 0.3

    # vx: the generator's metal1 shield over the taps, up to the block
    # capacitor's bottom plate clear of its top plate, and to the resistor
    via via1 8.67 0.8 9.27 1.4
    via via2 8.67 -0.6 9.27 0.0
    paint_rect metal2 8.67 -0.6 9.27 5.35
    paint_rect metal2 8.67 5.05 12.7 5.35

    # Resistor: two 2.5 um segments standing up, joined at the top, so vx and
    # vvar both land on the bottom heads
    foreach x {12.585 13.415} {
        via via1 [expr {$x - 0.13}] 5.17 [expr {$x + 0.13}] 5.71
    }
    paint_rect metal1 12.46 9.545 13.54 11.65

    # vvar from the right bottom head
    paint_rect metal2 13.3 5.05 14.7 5.35
    pin vvar metal2 14.7 5.05 18.0 5.35

    # substrate ring to vss
    paint_rect metal1 12.9 -3.755 18.0 -3.28
    via via1 16.8 -3.655 17.9 -3.38
    pin vss metal2 16.8 -3.755 18.0 -3.28

    # source on the top plate
    pin src metal4 -10.0 4.0 0.0 8.0
}

if {![info exists vco_core_drawing]} {
    draw_varactor_section
    select top cell
    drc catchup
    puts "DRC [drc list count total]"
    file mkdir build/layout
    cd build/layout
    gds write vco_varactor_section
    quit -noprompt
}
