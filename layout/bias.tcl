# Bias block: PMOS cascode mirror on top, NMOS legs and start-up below

set vco_core_drawing 1
source [file join [file dirname [info script]] varactor_section.tcl]

proc m1 {x1 y1 x2 y2} {paint_rect metal1 $x1 $y1 $x2 $y2}
proc m2 {x1 y1 x2 y2} {paint_rect metal2 $x1 $y1 $x2 $y2}
proc m3 {x1 y1 x2 y2} {paint_rect metal3 $x1 $y1 $x2 $y2}
proc m4 {x1 y1 x2 y2} {paint_rect metal4 $x1 $y1 $x2 $y2}

# vias by their centre
proc v1 {x y} {via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}
proc v2 {x y} {via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]}
proc v3 {x y} {
    foreach layer {metal3 metal4} {paint_rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]}
    via via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# One MOS of nf fingers of wf x l centred at (x, y), its gates strapped on
# metal1, the stripes named by upper ("odd" or "even") onto a metal2 strap
# in the upper half of the fingers and the others in the lower half. Under
# 0.26 um of length the kit's generator alternates the gate contacts
# between the top and bottom of the fingers, at a pitch of its own.
proc mos {name device x y wf l nf {upper odd}} {
    place sky130_fd_pr__$device $name $x $y 0 0 w $wf l $l nf $nf
    set p [expr {$l < 0.26 ? ($nf > 1 ? 0.48 : 0.44) : $l + 0.29}]
    set x0 [expr {$x - $nf * $p / 2.0}]
    set xn [expr {$x0 + $nf * $p}]
    set offset [expr {[string match pfet* $device] ? 0.32 : 0.275}]
    set ring_x [expr {$nf * $p / 2.0 + 0.655}]
    set ring_y [expr {$wf / 2.0 + $offset + 0.595}]

    # gate strap, raised 0.22 um over the contacts to take a via1
    set gate [expr {$y + $wf / 2.0 + $offset - 0.115}]
    m1 [expr {$x0 - 0.115}] $gate [expr {$xn + 0.115}] [expr {$gate + 0.45}]
    set bottom [expr {$y - $wf / 2.0 - $offset - 0.115}]
    set bar [expr {$x - $ring_x - 0.3}]
    if {$l < 0.26 && $nf == 1} {
        m1 [expr {$x0 - 0.115}] $bottom [expr {$xn + 0.115}] [expr {$bottom + 0.23}]
    } elseif {$l < 0.26} {
        m1 [expr {$bar - 0.3}] $bottom [expr {$xn + 0.115}] [expr {$bottom + 0.23}]
        m1 [expr {$bar - 0.3}] $bottom $bar [expr {$gate + 0.45}]
        m1 [expr {$bar - 0.3}] $gate $x0 [expr {$gate + 0.23}]
    }

    # source and drain straps
    set half [expr {$wf / 2.0}]
    if {$wf >= 1.6} {
        set up [list [expr {$y + 0.2}] [expr {$y + $half - 0.2}]]
        set down [list [expr {$y - $half + 0.2}] [expr {$y - 0.2}]]
    } else {
        set up [list [expr {$y - 0.13}] [expr {$y + 0.13}]]
        set down $up
    }
    set compact [expr {$wf < 1.6 || $p < 0.46}]
    set parity [expr {$upper eq "odd" ? 1 : 0}]
    set straps {}
    foreach side {up down} range [list $up $down] {
        lassign $range ya yb
        set xs {}
        for {set stripe 0} {$stripe <= $nf} {incr stripe} {
            if {($stripe % 2 == $parity) == ($side eq "up")} {
                set sx [expr {$x0 + $stripe * $p}]
                if {$compact} {
                    # short or tightly pitched stripes: metals grown along the stripe only
                    foreach layer {metal1 metal2} {paint_rect $layer [expr {$sx - 0.13}] [expr {$ya - 0.06}] [expr {$sx + 0.13}] [expr {$yb + 0.06}]}
                    paint_rect via1 [expr {$sx - 0.13}] $ya [expr {$sx + 0.13}] $yb
                } else {
                    via via1 [expr {$sx - 0.13}] $ya [expr {$sx + 0.13}] $yb
                }
                lappend xs $sx
            }
        }
        set grow [expr {$compact ? 0.13 : 0.19}]
        set xa [expr {[lindex $xs 0] - $grow}]
        set xb [expr {[lindex $xs end] + $grow}]
        m2 $xa [expr {$ya - 0.06}] $xb [expr {$yb + 0.06}]
        dict set straps $side [list $xa [expr {$ya - 0.06}] $xb [expr {$yb + 0.06}]]
    }
    dict set ::device $name [dict create x $x y $y gate [expr {$gate + 0.225}] \
        ring [list [expr {$x - $ring_x}] [expr {$y - $ring_y}] [expr {$x + $ring_x}] [expr {$y + $ring_y}]] \
        up [dict get $straps up] down [dict get $straps down]]
}

proc geometry {name key} {return [dict get $::device $name $key]}

# metal1 up to metal3 at (x, y), as at a resistor's head
proc head {x y} {
    v1 $x $y
    v2 $x $y
}

# gate contact onto metal2 at x
proc gate {name x} {v1 $x [geometry $name gate]}

# gate contact onto metal3 at x
proc gate3 {name x} {
    gate $name $x
    v2 $x [geometry $name gate]
}

# metal2 from a strap (up or down) at x to y
proc stub {name side x y} {
    lassign [geometry $name $side] xa ya xb yb
    set ym [expr {($ya + $yb) / 2.0}]
    m2 [expr {$x - 0.2}] [expr {min($ym, $y)}] [expr {$x + 0.2}] [expr {max($ym, $y)}]
}

# metal2 from the gate contact at x to a via2 at y
proc gate_stub {name x y} {
    set yg [geometry $name gate]
    gate $name $x
    m2 [expr {$x - 0.2}] [expr {min($yg, $y)}] [expr {$x + 0.2}] [expr {max($yg, $y)}]
    v2 $x $y
}

# a strap's middle height
proc middle {name side} {
    lassign [geometry $name $side] xa ya xb yb
    return [expr {($ya + $yb) / 2.0}]
}

# Ring ties: mcons along the bottom side of a device's ring, metal1 over them
proc ties {name x1 x2} {
    set yc [expr {[lindex [geometry $name ring] 1] + 0.085}]
    set count [expr {int(($x2 - $x1 - 0.29) / 0.36) + 1}]
    for {set i 0} {$i < $count} {incr i} {
        set xc [expr {$x1 + 0.145 + 0.36 * $i}]
        paint_rect mcon [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
    }
    m1 $x1 [expr {$yc - 0.115}] $x2 [expr {$yc + 0.115}]
    return $yc
}

load bias -force

# PMOS mirror: main row over the cascode row, sharing one well. Rings of
# neighbouring devices stay 0.4 um apart, since abutting ring contacts in two
# generator cells break licon rules.
set gap 0.4
set p1 60.0
set p2 [expr {$p1 - 9.83 - $gap}]
set edge 0.0
foreach leg {v b 0 n k} nf {80 5 8 22 2} {
    set x [expr {$edge + $nf * 1.29 / 2.0 + 0.655}]
    mos MP$leg pfet_01v8_lvt $x $p1 8 0.5 $nf even
    mos MPc$leg pfet_01v8_lvt $x $p2 8 1 $nf even
    set edge [expr {[lindex [geometry MPc$leg ring] 2] + $gap}]
}
mos Msp pfet_01v8_lvt [expr {[lindex [geometry MPk ring] 2] + $gap + 1.05}] $p1 8 0.5 1 even
set y [expr {$p1 - 4.915 - $gap - 1.125}]
foreach name {Mpu1 Mpu2 Mpu3} {
    mos $name pfet_01v8_lvt [expr {$edge + 4.8}] $y 0.42 8 1
    set y [expr {$y - 2.25 - $gap}]
}
set well_right [expr {[lindex [geometry Mpu1 ring] 2] + 0.18}]
paint_rect nwell -0.18 [expr {$p2 - 4.915 - 0.18}] $well_right [expr {$p1 + 4.915 + 0.18}]

# drain of each main device straight down to the source of its cascode
set drops {109.185 117.3 120.5 133.0 136.5 140.0 143.5 147.0 157.135}
for {set k 0} {$k < 10} {incr k} {
    lappend drops [expr {22.0 + 6.3 * $k}]
}
foreach x $drops {
    m2 [expr {$x - 0.2}] [expr {$p2 + 3.6}] [expr {$x + 0.2}] [expr {$p1 - 3.6}]
}

# cascode gates (vcp) and main gates (vp) on metal3 lines over their straps
set vcp_pads {106.5 115.0 118.885 122.8 127.0 131.0 134.75 138.25 141.75 145.25 149.0 152.5 156.2}
set vp_pads {108.79 118.885 134.75 141.75 145.25 157.135 160.03}
for {set j 0} {$j < 16} {incr j} {
    lappend vcp_pads [expr {6.25 + 6.3 * $j}]
    if {$j >= 3 && $j <= 12} {
        lappend vp_pads [expr {6.25 + 6.3 * $j}]
    }
}
foreach {name pads right} [list MPcv $vcp_pads 159.0 MPv $vp_pads 161.0] {
    set y [geometry $name gate]
    m3 0.4 [expr {$y - 0.3}] $right [expr {$y + 0.3}]
    foreach x $pads {
        gate3 $name $x
    }
}

# sources of the main row onto the vdd line
set vdd_y [middle MPv up]
m3 0.4 [expr {$vdd_y - 1.0}] 161.0 [expr {$vdd_y + 1.0}]
foreach x [concat $vp_pads 159.635] {
    if {$x != 160.03} {
        v2 $x $vdd_y
    }
}

# well ties along the bottom of the cascode row, onto a second vdd line
foreach leg {v b 0 n k} {
    lassign [geometry MPc$leg ring] x1 y1 x2 y2
    set tie_y [ties MPc$leg [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]]
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.5} {set x [expr {$x + 5.0}]} {
        head $x $tie_y
    }
}
m3 0.4 [expr {$tie_y - 0.2}] 161.0 [expr {$tie_y + 0.2}]
foreach x {1.0 160.6} {
    v3 $x $tie_y
    v3 $x $vdd_y
    m4 [expr {$x - 0.3}] $tie_y [expr {$x + 0.3}] $vdd_y
}

# Columns: metal4 verticals, one net each. A terminal reaches its column on
# a metal3 segment at its own height.
set column {
    vss 103.5 vbuf 110.5 iref 114.3 vcp 116.0 vp 121.6 nmir 130.0 vbn 144.0
    ksu1_s 169.6 ksu2_s 170.8 sp_s 172.0 jp_s 173.2 vdd_s 174.4 vss_s 175.6
    iref_s 176.8 vbn_s 178.0 nmir_s 179.2 vp_s 180.4
}
set reach {}

proc to_column {key x y {lower 1}} {
    set cx [dict get $::column $key]
    if {$lower} {
        v2 $x $y
    }
    m3 [expr {min($x, $cx) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $cx) + 0.2}] [expr {$y + 0.2}]
    v3 $cx $y
    dict lappend ::reach $key $y
}

# NMOS legs: cascodes and switch in row A, mirrors in row B
set a 40.0
set b 31.61
foreach {name model x row wf l nf} {
    Mbc nfet_01v8_lvt 108.79 a 5 0.15 5   Mc1 nfet_01v8_lvt 118.885 a 4 0.5 8   Mc0 nfet_01v8_lvt 128.335 a 4 0.5 4
    Mnc nfet_01v8_lvt 139.945 a 5 0.15 20   Sr nfet_01v8 146.675 a 5 0.15 1   Mcd nfet_01v8_lvt 157.135 a 5 0.15 2
    Mbuf nfet_01v8 108.79 b 4 0.5 1   M1 nfet_01v8_lvt 118.885 b 4 1 8   M0 nfet_01v8_lvt 128.335 b 4 1 4
    Mref nfet_01v8 146.675 b 7.5 0.5 4
} {
    mos $name $model $x [set $row] $wf $l $nf
}

# cascode outputs straight down onto the ladder and the legs
foreach x {8.5 9.5} {
    m2 [expr {$x - 0.2}] 40.9 [expr {$x + 0.2}] 46.5
}
foreach {name x} {Mbc 109.435 Mnc 137.0 Mnc 140.0 Mnc 143.0 Mcd 157.135} {
    m2 [expr {$x - 0.2}] [middle $name up] [expr {$x + 0.2}] 46.5
}

# cascodes onto their mirrors, switch onto the replica mirror
foreach {upper lower x} {Mc1 M1 116.515 Mc1 M1 121.255 Mc0 M0 127.545 Mc0 M0 129.125 Mbc Mbuf 109.185 Sr Mref 146.455} {
    m2 [expr {$x - 0.2}] [middle $lower up] [expr {$x + 0.2}] [middle $upper down]
}

# replica tail ntrep: Mnc's sources round the ring gap to the switch drain
set y1 [middle Mnc down]
m2 144.5 [expr {$y1 - 0.3}] 145.75 [expr {$y1 + 0.3}]
m2 145.45 [expr {$y1 - 0.3}] 145.75 41.5
m2 145.45 41.0 147.085 41.5

# vcn: a metal3 line under the PMOS well for the gates of Mbc and Mnc, and Mcd as a diode
set vcn_y 44.15
m3 107.8 [expr {$vcn_y - 0.2}] 157.4 [expr {$vcn_y + 0.2}]
foreach {name x} {Mbc 108.0 Mnc 138.5 Mnc 141.5} {
    gate_stub $name $x $vcn_y
}
gate Mcd 157.135
v2 157.135 $vcn_y

# switch gate up to the vdd tie line
set tie_line $tie_y
gate_stub Sr 146.675 $tie_line

# common gate lines: Mc1 with Mc0 (iref), M1 with M0 (nmir)
foreach {left right} {Mc1 Mc0 M1 M0} {
    set y [expr {[geometry $left gate] - 0.225}]
    m1 [expr {[lindex [geometry $left ring] 2] - 0.6}] $y [expr {[lindex [geometry $right ring] 0] + 0.6}] [expr {$y + 0.45}]
}
foreach {name x} {Mc1 117.0 Mc0 127.5 M1 119.0 M0 127.0 Mref 145.3 Mbuf 108.5} {
    gate3 $name $x
}
v2 117.595 [middle MPc0 down]
v2 120.175 [middle MPc0 down]

# gates and drains up to their columns, the drains by a via2 of their own
foreach {net x y lower} [list iref 127.5 [geometry Mc1 gate] 0 nmir 119.0 [geometry M1 gate] 0 \
    vcp 116.515 [middle Mc1 up] 1 nmir 129.125 [middle Mc0 up] 1 vbn 144.0 [middle Mnc up] 1 \
    vbuf 109.99 [middle Mbc up] 1 vp 117.595 [middle MPc0 down] 0 vp 121.6 [geometry MPv gate] 0 \
    vcp 116.0 [geometry MPcv gate] 0 vbn 145.3 [geometry Mref gate] 0 vbuf 108.5 [geometry Mbuf gate] 0] {
    to_column $net $x $y $lower
}

# sources of row B down to a vss line, with the ring ties
set vss_y 26.0
m3 103.3 [expr {$vss_y - 0.2}] 158.5 [expr {$vss_y + 0.2}]
foreach {name x} {Mbuf 108.395 M1 116.305 M1 121.465 M0 128.335 Mref 147.5} {
    stub $name down $x $vss_y
    v2 $x $vss_y
}
foreach name {Mbuf M1 M0 Mref} {
    lassign [geometry $name ring] x1 y1 x2 y2
    set yc [ties $name [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]]
    set x [expr {$x1 + 0.6}]
    v1 $x $yc
    m2 [expr {$x - 0.2}] $vss_y [expr {$x + 0.2}] $yc
    v2 $x $vss_y
}
to_column vss 103.5 $vss_y 0

# Passives. The input resistor, PMOS bias resistor and replica tail
# resistor lie down; the varactor ladder R2, R1 and R0 stands in a row,
# joined head to head; then the ladder decoupling, the core gate bias
# filter and the start-up capacitors right of the columns.
foreach {name model x y turns w l} {
    Rin res_high_po_0p69 124.0 20.0 1 0.69 14.25   Rp res_high_po_0p69 119.0 16.0 1 0.69 10.11
    Rc res_high_po_0p69 130.5 12.0 1 0.69 50.42   R2 res_high_po_5p73 10.0 35.0 0 5.73 9.865
    R1 res_high_po_5p73 17.43 35.0 0 5.73 9.865   R0 res_high_po_5p73 24.86 38.31 0 5.73 3.185
    Rb res_high_po_0p35 36.0 30.0 0 0.35 17.87    Cv2 cap_mim_m3_1 6.0 8.0 0 7 7
    Cv1 cap_mim_m3_1 16.0 8.0 0 7 7   Cv0 cap_mim_m3_1 26.0 8.0 0 7 7   Cb cap_mim_m3_1 40.0 8.0 0 10 10
    Csu2 cap_mim_m3_1 188.0 36.0 0 10 10   Csu1 cap_mim_m3_1 186.0 49.5 0 5 5
    Csu3 cap_mim_m3_1 186.0 57.5 0 5 5   Csp cap_mim_m3_1 186.0 23.0 0 5 5
} {
    place sky130_fd_pr__$model $name $x $y $turns 0 w $w l $l
}

# resistor heads onto their columns
foreach {net x y} {iref 115.5 20.0 nmir 131.8 20.0 vcp 113.0 16.0 vp 125.0 16.0 vss 104.3 12.0} {
    head $x $y
    to_column $net $x $y 0
}
v1 156.9 12.0
m2 156.7 12.0 157.1 [middle Mcd down]

# ladder joints and taps
foreach x {8.5 9.5} {
    v1 $x 40.9
}
m1 12.845 28.6 14.585 29.6
m1 20.275 40.4 22.015 41.4
v1 27.0 35.7
m2 26.8 1.0 27.2 35.7
v2 27.0 1.0

# decoupling bottom plates, and the taps and filter down onto the top plates
foreach x {6.0 16.0 26.0} {
    m3 [expr {$x - 4.0}] 0.7 [expr {$x + 4.0}] 4.4
}
m3 36.0 0.7 44.0 2.9
foreach {x y} {7.5 41.0 13.7 29.1 22.6 40.9 36.0 20.0} {
    head $x $y
    v3 $x $y
    m4 [expr {$x - 0.3}] 8.0 [expr {$x + 0.3}] [expr {$y + 0.3}]
}
v1 36.0 40.0
m2 35.8 40.0 36.2 $tie_line

# Start-up: the PMOS pull-ups beside the cascodes, the NMOS in one stack at
# x = 164, each terminal out to the right onto its column
foreach name {Mpu1 Mpu2 Mpu3} net {ksu1_s ksu2_s jp_s} {
    set y [geometry $name y]
    to_column $net 168.425 $y
}
m2 160.005 $tie_line 160.265 [geometry Mpu1 y]
v2 160.135 $tie_line
m2 164.15 [geometry Mpu3 gate] 164.41 [geometry Mpu1 gate]
foreach name {Mpu1 Mpu2 Mpu3} {
    gate $name 164.28
}
to_column vss_s 164.28 52.2
to_column sp_s 160.425 [middle Msp down]
m3 160.8 [expr {$tie_line - 0.2}] 186.3 [expr {$tie_line + 0.2}]
v3 [dict get $column vdd_s] $tie_line
dict lappend reach vdd_s $tie_line

set x 164.0
foreach {name model y wf l nf} {Mi1 nfet_01v8_lvt 42.0 1 0.15 1   Mi2 nfet_01v8_lvt 36.86 5 0.15 4
    Msu1 nfet_01v8_lvt 30.22 4 1 1   Msu2 nfet_01v8 22.33 7.5 0.5 1   Mdp nfet_01v8 16.23 0.42 8 1
    Mxp nfet_01v8 13.38 1 0.15 1   Mip nfet_01v8_lvt 9.74 2 0.5 1} {
    mos $name $model $x $y $wf $l $nf
}

# Each device's gate goes to its column. Mi1 takes vdd to the pin through
# ksu1, Mi2 vdd to vbn through ksu2, Msu1 and Msu2 sense nmir and vbn, Mdp
# is sp's weak pull-down, Mxp pulls jp low and Mip pulls vp down.
foreach {name gate} {Mi1 ksu1_s Mi2 ksu2_s Msu1 nmir_s Msu2 vbn_s Mdp vdd_s Mxp sp_s Mip jp_s} {
    gate3 $name $x
    to_column $gate $x [geometry $name gate] 0
}
foreach {x1 y1 x2 y2} {164.09 41.8 164.8 42.2 163.65 41.1 163.91 42.0 168.015 16.23 168.275 17.6
    159.725 15.3 159.985 16.23 164.09 13.18 164.8 13.58 163.65 12.5 163.91 13.38} {
    m2 $x1 $y1 $x2 $y2
}
foreach {net cx y} [list vdd_s 164.6 42.0 iref_s 163.78 41.1 \
    vdd_s 164.4 [middle Mi2 up] vbn_s 165.0 [middle Mi2 down] \
    ksu1_s 164.645 [middle Msu1 up] vss_s 163.355 [middle Msu1 down] \
    ksu2_s 164.395 [middle Msu2 up] vss_s 163.605 [middle Msu2 down] \
    sp_s 168.145 17.6 vss_s 159.855 15.3 jp_s 164.6 13.38 vss_s 163.78 12.5 \
    vp_s 164.395 [middle Mip up] vss_s 163.605 [middle Mip down]] {
    to_column $net $cx $y
}

# Start-up capacitors: bottom plates run out on their own metal3; top
# plates drop on metal4 to a via3 kept 1.34 um off the MIM.
foreach {net y left} {ksu2_s 34.3 182.3 ksu1_s 49.6 182.8 jp_s 56.5 182.8 vss_s 23.0 182.8} {
    set cx [dict get $column $net]
    m3 [expr {$cx - 0.2}] [expr {$y - 0.3}] $left [expr {$y + 0.3}]
    v3 $cx $y
    dict lappend reach $net $y
}
m4 185.6 40.5 186.4 55.5
v3 186.0 $tie_line
m4 184.7 17.3 185.3 21.0
v3 185.0 17.6
to_column sp_s 185.0 17.6 0

# buses along the bottom to the main columns
foreach {net y x1 x2} {vss 1.0 0.5 176.0 iref 2.2 114.3 176.8 nmir 3.4 130.0 179.2 vbn 4.6 144.0 178.0 vp 5.8 121.6 180.4} {
    m3 [expr {$x1 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]
    foreach key [list $net ${net}_s] {
        if {[dict exists $column $key]} {
            v3 [dict get $column $key] $y
            dict lappend reach $key $y
        }
    }
}
foreach key {vbuf vbn iref} {
    dict lappend reach $key 0.0
}

foreach {key x} $column {
    set ys [dict get $reach $key]
    m4 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# ports, in the schematic's order
pin iref  metal4 114.0 0.0 114.6 0.6
pin vbias metal4 35.7 14.0 36.3 14.6
pin vbn   metal4 143.7 0.0 144.3 0.6
pin vbuf  metal4 110.2 0.0 110.8 0.6
pin vvar0 metal4 22.3 20.0 22.9 20.6
pin vvar1 metal4 13.4 20.0 14.0 20.6
pin vvar2 metal4 7.2 20.0 7.8 20.6
pin vdd   metal3 0.4 61.0 1.4 63.0
pin vss   metal3 0.2 0.7 1.2 1.3

select top cell
drc catchup
puts "DRC count: [drc list count total]"
file mkdir build/layout
gds write build/layout/bias.gds
quit -noprompt
