# VCO core: two mirrored Colpitts halves about x = 0, the pair in an ABBA row

set vco_core_drawing 1
source [file join [file dirname [info script]] varactor_section.tcl]

# bus tracks (y, um): gates and drains above the row, sources below. Each
# gate runs beside the drain that drives it through Cc, so the coupling
# between the buses adds to both Cc alike.
set track {outp 3.0 gn 4.5 gp 6.0 outn 7.5 srcp -4.0 srcn -5.5}

# section rails at the outer ends and their lines across the top
set rail {vtune 56.1 vvar0 57.7 vvar1 59.3 vvar2 60.9 vss 62.5}
set line {vtune 46.0 vvar0 48.0 vvar1 50.0 vvar2 52.0}

# Sections stack 23.6 um apart because a MIM's capm must stay 1.34 um from
# any other metal3 (capm.11), the next section's bottom plate included.
set section_y {-21.7 1.9 25.5}
set section_x 37.53

# Geometry of one half is written for the right half (x > 0) and drawn
# with x scaled by side, so the left half is its exact mirror.
proc hrect {layer x1 y1 x2 y2} {
    paint_rect $layer [expr {$::side * $x1}] $y1 [expr {$::side * $x2}] $y2
}

proc hvia {level x1 y1 x2 y2} {
    via $level [expr {$::side * $x1}] $y1 [expr {$::side * $x2}] $y2
}

proc hplace {device name x y turns mirror args} {
    place $device $name [expr {$::side * $x}] $y $turns [expr {$mirror ^ ($::side < 0)}] {*}$args
}

# one-micron track of a bus
proc bus {net} {
    return [dict get $::track $net]
}

# One transistor of the row at x, gates out to a joint at joint_x, then up
# to its gate bus; drain stub up, source stub down.
proc row_device {name x joint_x gate drain source} {
    set fingers 12
    set half [expr {$fingers * 0.24}]
    hplace sky130_fd_pr__nfet_01v8_lvt $name $x 0 0 0 w 2 l 0.15 nf $fingers viagt 100 viagb 100

    # gates: top and bottom contact rows to one joint beside the guard ring
    hrect metal1 [expr {$x - $half + 0.095}] 1.16 [expr {$joint_x + 0.25}] 1.39
    hrect metal1 [expr {$x - $half + 0.095}] -1.39 [expr {$joint_x + 0.25}] -1.16
    hrect metal1 [expr {$joint_x - 0.25}] -1.39 [expr {$joint_x + 0.25}] 1.39
    hvia via1 [expr {$joint_x - 0.13}] -0.25 [expr {$joint_x + 0.13}] 0.25
    set y [bus $gate]
    hrect metal2 [expr {$joint_x - 0.2}] 0 [expr {$joint_x + 0.2}] [expr {$y + 1.0}]
    hvia via2 [expr {$joint_x - 0.14}] [expr {$y + 0.1}] [expr {$joint_x + 0.14}] [expr {$y + 0.9}]

    # odd stripes are drains, even ones sources
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set sx [expr {$x + ($stripe - $fingers / 2) * 0.48}]
        if {$stripe % 2} {
            hvia via1 [expr {$sx - 0.13}] 0.25 [expr {$sx + 0.13}] 0.85
        } else {
            hvia via1 [expr {$sx - 0.13}] -0.85 [expr {$sx + 0.13}] -0.25
        }
    }
    hrect metal2 [expr {$x - $half - 0.18}] 0.15 [expr {$x + $half + 0.18}] 0.95
    hrect metal2 [expr {$x - $half - 0.18}] -0.95 [expr {$x + $half + 0.18}] -0.15

    set y [bus $drain]
    hrect metal2 [expr {$x - 0.5}] 0.5 [expr {$x + 0.5}] [expr {$y + 1.0}]
    hvia via2 [expr {$x - 0.45}] [expr {$y + 0.1}] [expr {$x + 0.45}] [expr {$y + 0.9}]
    set y [bus $source]
    hrect metal2 [expr {$x - 0.5}] $y [expr {$x + 0.5}] -0.5
    hvia via2 [expr {$x - 0.45}] [expr {$y + 0.1}] [expr {$x + 0.45}] [expr {$y + 0.9}]
}

# One half. own: p or n; other: the opposite half.
proc draw_half {side own other} {
    set ::side $side
    set out out$own
    set cross out$other
    set gate g$own
    set src src$own
    set suffix [expr {$side < 0 ? "p" : "n"}]

    # pair: outer device of each half is the p side, inner the n side (ABBA)
    row_device M1${suffix}_outer 12.63 16.89 gp outp srcp
    row_device M1${suffix}_inner 4.21 8.42 gn outn srcn

    # feedback and cross-coupling capacitors
    hplace sky130_fd_pr__cap_mim_m3_1 C1$suffix 16.2 33.8 0 0 w 11 l 11
    hplace sky130_fd_pr__cap_mim_m3_1 Cc$suffix 11.93 18.7 0 1 w 16 l 16

    # C1 top plate across to the drain strap, since Cc leaves no room for a
    # strap down its right side
    hrect metal4 0.5 29.0 11.0 30.5

    # Cc: top plate to this gate, bottom plate to the opposite drain
    set y [bus $gate]
    hrect metal4 8.0 $y 10.0 12.0
    hvia via3 8.1 [expr {$y + 0.1}] 9.9 [expr {$y + 0.9}]
    set y [bus $cross]
    hrect metal4 3.02 $y 3.5 11.0
    hvia via3 3.06 [expr {$y + 0.1}] 3.46 [expr {$y + 0.9}]

    # gate feed from vbias, hanging below the row
    hplace sky130_fd_pr__res_high_po_0p35 Rg$suffix 19.34 -16.0 0 0 w 0.35 l 20
    set y [bus $gate]
    hvia via2 17.5 [expr {$y + 0.1}] 17.78 [expr {$y + 0.9}]
    hrect metal2 17.44 -5.3 17.84 [expr {$y + 1.0}]
    hrect metal2 17.44 -5.3 19.64 -4.7
    hvia via1 19.21 -5.6 19.47 -4.4

    # source: the bus onto the lowest block capacitor, short bridges between
    # the top plates, and C1's bottom plate onto the highest one
    set y [bus $src]
    hvia via3 21.9 [expr {$y + 0.1}] 22.5 [expr {$y + 0.9}]
    hrect metal4 21.84 [expr {$y + 0.04}] 25.0 [expr {$y + 0.96}]
    foreach y [lrange $::section_y 1 end] {
        hrect metal4 25.0 [expr {$y - 5.5}] 28.0 [expr {$y - 3.0}]
    }
    hrect metal4 22.1 30.5 25.0 38.5

    # varactor sections, each out to its rails
    foreach y $::section_y index {0 1 2} {
        hplace_section vvs${suffix}$index $::section_x $y
        set x [dict get $::rail vtune]
        hrect metal2 55.3 [expr {$y - 0.3}] [expr {$x + 1.0}] [expr {$y + 0.3}]
        hvia via2 [expr {$x + 0.1}] [expr {$y - 0.25}] [expr {$x + 0.9}] [expr {$y + 0.25}]
        set x [dict get $::rail vvar$index]
        hrect metal2 55.3 [expr {$y + 5.05}] [expr {$x + 1.0}] [expr {$y + 5.35}]
        hvia via2 [expr {$x + 0.1}] [expr {$y + 5.06}] [expr {$x + 0.9}] [expr {$y + 5.34}]
        set x [dict get $::rail vss]
        hrect metal2 55.3 [expr {$y - 3.755}] [expr {$x + 1.0}] [expr {$y - 3.28}]
        hvia via2 [expr {$x + 0.1}] [expr {$y - 3.705}] [expr {$x + 0.9}] [expr {$y - 3.33}]
    }
    foreach net {vtune vvar0 vvar1 vvar2} first {-21.7 -16.5 7.1 30.7} {
        set x [dict get $::rail $net]
        hrect metal3 $x [expr {$first - 0.5}] [expr {$x + 1.0}] [expr {[dict get $::line $net] + 1.0}]
    }
    set x [dict get $::rail vss]
    hrect metal3 $x -32.5 [expr {$x + 1.0}] 22.3

    # drain leaves upward between the Cc capacitors
    set y [bus $out]
    hrect metal4 0.5 $y 2.0 55.5
    hvia via3 0.6 [expr {$y + 0.1}] 1.9 [expr {$y + 0.9}]
}

proc hplace_section {name x y} {
    box 0 0 0 0
    set orient [expr {$::side < 0 ? "h" : "0"}]
    set instance [getcell vco_varactor_section $orient child 0 0 parent [um [expr {$::side * $x}]] [um $y]]
    select cell $instance
    identify $name
    select clear
}

draw_varactor_section
load vco_core -force
draw_half 1 n p
draw_half -1 p n
set side 1

# buses across the row
foreach {net x1 x2} {gp -17.94 17.19 gn -17.19 17.94 outp -13.23 13.23 outn -13.23 13.23 srcp -22.56 13.23 srcn -13.23 22.56} {
    set y [bus $net]
    paint_rect metal3 $x1 $y $x2 [expr {$y + 1.0}]
}

# substrate ties of the row, down the axis to the ground rail
paint_rect metal1 -16.14 1.67 16.14 1.9
paint_rect metal1 -16.14 -1.9 16.14 -1.67
via via1 -0.25 -1.92 0.25 -1.65
paint_rect metal2 -0.3 -26.5 0.3 -1.8
via via2 -0.2 -26.4 0.2 -25.9
paint_rect metal3 -0.4 -32.5 0.4 -25.8
paint_rect metal3 -63.5 -32.5 63.5 -31.5

# gate bias across the bottom
paint_rect metal1 -19.44 -27.2 19.44 -26.8

# bias lines across the top
foreach net {vtune vvar0 vvar1 vvar2} {
    set x [expr {[dict get $rail $net] + 1.0}]
    set y [dict get $line $net]
    paint_rect metal3 -$x $y $x [expr {$y + 1.0}]
}

# ports
pin outp metal4 -2.0 54.5 -0.5 55.5
pin outn metal4 0.5 54.5 2.0 55.5
pin srcp metal3 -20.0 -4.0 -18.0 -3.0
pin srcn metal3 18.0 -5.5 20.0 -4.5
pin vtune metal3 -0.5 46.0 0.5 47.0
pin vbias metal1 -0.5 -27.2 0.5 -26.8
pin vvar0 metal3 -0.5 48.0 0.5 49.0
pin vvar1 metal3 -0.5 50.0 0.5 51.0
pin vvar2 metal3 -0.5 52.0 0.5 53.0
pin vss metal3 -0.5 -32.5 0.5 -31.5

select top cell
drc catchup
puts "DRC count: [drc list count total]"
file mkdir build/layout
cd build/layout
gds write vco_core
quit -noprompt
