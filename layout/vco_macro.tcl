# VCO hard macro: the five built blocks placed about the core's axis and wired

set vco_core_drawing 1
source [file join [file dirname [info script]] varactor_section.tcl]

# Every block comes from its own GDS. A kit cell drawn in two block files
# under one name would keep only one drawing here, so make layout fails on
# Magic's 'already existed' warning in this script's log.
foreach block {vco_core band_bank current_dac lo_buffer bias} {
    gds read build/layout/$block.gds
}
load vco_macro -force

# gaps between blocks and the rings (um)
set gap {core_bank 5.0 bank_buffer 4.0 core_dac 6.0 bias_core 4.5 channel 3.0 ring 5.0 ring_gap 1.0}
proc gap {name} {return [dict get $::gap $name]}

proc box_um {} {return [lmap value [box values] {expr {$value / 200.0}}]}

# Place a block by its own bounding box: x0 or x1 (left or right edge) or
# xc (centre) and y0 or y1 (bottom or top edge), in um
proc put {cell name orient args} {
    box 0 0 0 0
    set instance [getcell $cell $orient child 0 0 parent 0 0]
    select cell $instance
    identify $name
    lassign [box_um] x0 y0 x1 y1
    set target [dict create {*}$args]
    lassign {0 0} dx dy
    dict for {key value} $target {
        switch $key {
            x0 {set dx [expr {$value - $x0}]}
            x1 {set dx [expr {$value - $x1}]}
            xc {set dx [expr {$value - ($x0 + $x1) / 2.0}]}
            y0 {set dy [expr {$value - $y0}]}
            y1 {set dy [expr {$value - $y1}]}
        }
    }
    lassign [list [um $dx] [um $dy]] dx dy
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    set edges [box_um]
    select clear
    return $edges
}

# Label rectangle of a block's port in the macro, and its centre
proc pin_rect {name} {
    box 0 0 0 0
    if {[catch {findlabel $name}]} {
        error "vco_macro: no label $name"
    }
    return [box_um]
}

proc pin_x {name} {lassign [pin_rect $name] x0 y0 x1 y1; return [expr {($x0 + $x1) / 2.0}]}
proc pin_y {name} {lassign [pin_rect $name] x0 y0 x1 y1; return [expr {($y0 + $y1) / 2.0}]}
proc rect {layer x1 y1 x2 y2} {paint_rect $layer $x1 $y1 $x2 $y2}

# a wire of width w along x or y, from one coordinate to another
proc hwire {layer y x1 x2 w} {paint_rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]}
proc vwire {layer x y1 y2 w} {paint_rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}

# Via cut areas at (x, y) with their metals; a stack from one level to another
set cut {via1 {0.26 metal1 0.06 metal2 0.06} via2 {0.28 metal2 0.06 metal3 0.06}
    via3 {0.32 metal3 0.04 metal4 0.04} via4 {1.18 metal4 0 metal5 0.21}}
proc dot {level x y} {
    lassign [dict get $::cut $level] size below below_margin above above_margin
    set h [expr {$size / 2.0}]
    foreach {metal margin} [list $below $below_margin $above $above_margin] {
        set m [expr {$h + $margin}]
        paint_rect $metal [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
    }
    paint_rect $level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc stack {x y from to} {
    set levels {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
    set first [lsearch $levels $from]
    set last [lsearch $levels $to]
    if {$first > $last} {
        lassign [list $first $last] last first
    }
    for {set index [expr {$first + 1}]} {$index < $last} {incr index 2} {
        dot [lindex $levels $index] $x $y
    }

    # metal3 and metal4 pads in a stack need 0.24 um2
    for {set index [expr {$first + 2}]} {$index < $last} {incr index 2} {
        paint_rect [lindex $levels $index] [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
    }
}

# A stack of via areas w by h from one metal to another, for supply
# currents: Magic fills each area with as many cuts as fit
proc stack_area {x y from to w h} {
    set levels {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
    set first [lsearch $levels $from]
    set last [lsearch $levels $to]
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    for {set index $first} {$index <= $last} {incr index} {
        set layer [lindex $levels $index]
        set margin [expr {$index % 2 ? 0 : 0.1}]
        paint_rect $layer [expr {$x - $hw - $margin}] [expr {$y - $hh - $margin}] \
            [expr {$x + $hw + $margin}] [expr {$y + $hh + $margin}]
    }
}

# Ports in the schematic's order, with their LEF class and use
set ports {
    vdd inout power  vss inout ground  iref input analog  vtune input analog
    band0 input signal  band1 input signal  band2 input signal
    cur0 input signal  cur1 input signal  cur2 input signal  cur3 input signal
    lop output analog  lon output analog  outp inout analog  outn inout analog
    srcp inout analog  srcn inout analog  tail inout analog
}

proc pin {name layer x1 y1 x2 y2} {
    set index 0
    foreach {port class use} $::ports {
        incr index
        if {$port eq $name} break
    }
    if {$port ne $name} {
        error "vco_macro: $name is no port of the macro"
    }
    paint_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# Floorplan: the core on the axis, the bank against its drains, the buffer
# above the bank, the DAC under the core and the bias block turned on its
# side to the left
lassign [put vco_core Xcore 0 xc 0 y0 0] core_x0 core_y0 core_x1 core_y1
lassign [put band_bank Xbank 0 xc 0 y0 [expr {$core_y1 + [gap core_bank]}]] bank_x0 bank_y0 bank_x1 bank_y1
lassign [put lo_buffer Xbuffer 0 xc 0 y0 [expr {$bank_y1 + [gap bank_buffer]}]] buffer_x0 buffer_y0 buffer_x1 buffer_y1
lassign [put current_dac Xdac 0 xc 0 y1 [expr {$core_y0 - [gap core_dac]}]] dac_x0 dac_y0 dac_x1 dac_y1
lassign [put bias Xbias 90 x1 [expr {$core_x0 - [gap bias_core]}] y0 $dac_y0] bias_x0 bias_y0 bias_x1 bias_y1

# rings: vdd outside, vss inside
set ring [gap ring]
set step [expr {$ring + [gap ring_gap]}]
set bottom [expr {min($dac_y0, $bias_y0)}]
set edge_x0 [expr {$bias_x0 - [gap channel] - 2 * $step}]
set edge_x1 [expr {$core_x1 + [gap channel] + 2 * $step}]
set edge_y0 [expr {$bottom - [gap channel] - 2 * $step}]
set edge_y1 [expr {$buffer_y1 + [gap channel] + $step + 2.0 + [gap ring_gap]}]

# The tank's metal5 bars cross the top side on their way to the coil
# ports, where a full pair of 5 um rings would add about 2 fF a side. The
# vss ring is open there and vdd's top side is 2 um wide.
set top_side 2.0
set opening 7.5
proc frame {layer inset top width top_width opening} {
    set x0 [expr {$::edge_x0 + $inset}]
    set y0 [expr {$::edge_y0 + $inset}]
    set x1 [expr {$::edge_x1 - $inset}]
    set y1 [expr {$::edge_y1 - $top}]
    rect $layer $x0 $y0 $x1 [expr {$y0 + $width}]
    rect $layer $x0 $y0 [expr {$x0 + $width}] $y1
    rect $layer [expr {$x1 - $width}] $y0 $x1 $y1
    if {$opening > 0} {
        rect $layer $x0 [expr {$y1 - $top_width}] -$opening $y1
        rect $layer $opening [expr {$y1 - $top_width}] $x1 $y1
    } else {
        rect $layer $x0 [expr {$y1 - $top_width}] $x1 $y1
    }
}
frame metal4 0 0 $ring $top_side 0
frame metal4 $step [expr {$top_side + [gap ring_gap]}] $ring $ring $opening

set vss_left [expr {$edge_x0 + $step + $ring / 2.0}]
set vss_right [expr {$edge_x1 - $step - $ring / 2.0}]
set vdd_bottom [expr {$edge_y0 + $ring / 2.0}]
set vss_bottom [expr {$edge_y0 + $step + $ring / 2.0}]
set vdd_top [expr {$edge_y1 - 1.0}]
set vss_top [expr {$edge_y1 - 3.0 - $ring / 2.0}]

# Tank nets. The bank's own outp and outn bars carry them from the core's
# drain straps to the buffer, so the assembly adds a short metal4 jog below
# the bank and metal5 above it. Both sides are mirror images.
foreach net {outp outn} {
    lassign [pin_rect Xcore/$net] dx0 dy0 dx1 dy1
    lassign [pin_rect Xbank/$net] bx0 - bx1 btop
    set centre [expr {($bx0 + $bx1) / 2.0}]

    # The riser under the bank is 1 um wide: the bank's code and supply
    # lines cross under it, and each micron of its width adds about 0.1 fF
    # a line. Its 0.25 ohm is small against the bank's switches.
    set jog_y0 [expr {$dy1 - 0.7}]
    set jog_y1 [expr {$dy1 + 0.5}]
    rect metal4 [expr {min($dx0, $centre - 0.5)}] $jog_y0 [expr {max($dx1, $centre + 0.5)}] $jog_y1
    vwire metal4 $centre $jog_y0 $btop 1.0

    # up from the bank's top on metal5 to the coil port on the top edge
    set via_y [expr {$btop + 1.0}]
    rect metal4 $bx0 [expr {$btop - 0.5}] $bx1 [expr {$via_y + 0.59}]
    dot via4 $centre $via_y
    vwire metal5 $centre [expr {$via_y - 0.8}] $edge_y1 1.6
    dict set tank $net $centre
}

# Buffer taps, mirrored: each drops from its metal5 bar to a metal4 arm that
# runs 2.6 um inwards to the buffer's input line
foreach {net input side} {outp inp -1 outn inn 1} {
    lassign [pin_rect Xbuffer/$input] ix0 iy0 ix1 iy1
    set y [expr {($iy0 + $iy1) / 2.0}]
    set x [expr {$side * 2.1}]
    set bar [dict get $tank $net]
    set via_y [expr {$y + $side * 0.4}]
    dot via4 $bar $via_y
    rect metal4 [expr {min($bar, $x) - 0.2}] [expr {$via_y - 0.2}] [expr {max($bar, $x) + 0.2}] [expr {$via_y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {min($y, $via_y) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $via_y) + 0.2}]
    dot via3 $x $y
}

# LO outputs up to the top edge on metal3. lop's line lies under lon's, so
# lop hops over it on metal4.
set lop_y [pin_y Xbuffer/lop]
set lon_y [pin_y Xbuffer/lon]
set lo_x 1.94
dot via3 $lo_x $lop_y
vwire metal4 $lo_x $lop_y [expr {$lon_y + 1.0}] 0.52
dot via3 $lo_x [expr {$lon_y + 1.0}]
vwire metal3 $lo_x [expr {$lon_y + 1.0}] $edge_y1 0.4
vwire metal3 -$lo_x $lon_y $edge_y1 0.4
pin lop metal3 [expr {$lo_x - 0.2}] [expr {$edge_y1 - 1.0}] [expr {$lo_x + 0.2}] $edge_y1
pin lon metal3 [expr {-$lo_x - 0.2}] [expr {$edge_y1 - 1.0}] [expr {-$lo_x + 0.2}] $edge_y1

# Buffer supplies: vdd from the top of its load straight up through the
# vss ring's opening; vss from its frame's corner up its left side
# Each drop is an array of cuts: one cut a level is about 11 ohm, 13 mV at
# the buffer's 1.2 mA.
set x [pin_x Xbuffer/vdd]
set y [pin_y Xbuffer/vdd]
stack_area $x $y metal1 metal4 1.6 1.6
vwire metal4 $x $y $vdd_top 2.0

lassign [pin_rect Xbuffer/vss] x0 y0 x1 y1
set foot_y [expr {$buffer_y0 - 0.5}]
set strap_x [expr {$buffer_x0 - 2.0}]
rect metal1 [expr {$strap_x + 0.5}] [expr {$foot_y - 0.7}] $x1 $y1
stack_area [expr {($strap_x + 0.5 + $x1) / 2.0}] $foot_y metal1 metal4 [expr {$x1 - $strap_x - 0.9}] 1.0
vwire metal4 $strap_x [expr {$foot_y - 0.6}] $vss_top 2.0

# Source coil ports, straight down on metal5 over the DAC to the bottom
# edge. Both bars start at the higher of the two pins, so they are equal.
set src_top [expr {max([pin_y Xcore/srcp], [pin_y Xcore/srcn]) + 0.8}]
foreach net {srcp srcn} {
    set x [pin_x Xcore/$net]
    set y [pin_y Xcore/$net]
    stack $x $y metal3 metal5
    vwire metal5 $x $edge_y0 $src_top 1.6
    pin $net metal5 [expr {$x - 0.8}] $edge_y0 [expr {$x + 0.8}] [expr {$edge_y0 + 1.0}]
}

# Tail: from the DAC's tail pin down on metal5
set x [pin_x Xdac/tail]
set y [pin_y Xdac/tail]
stack $x [expr {$y + 0.3}] metal4 metal5
vwire metal5 $x $edge_y0 [expr {$y + 1.1}] 1.6
pin tail metal5 [expr {$x - 0.8}] $edge_y0 [expr {$x + 0.8}] [expr {$edge_y0 + 1.0}]

# Current code pins: DAC spines down under the rings on metal3
foreach net {cur0 cur1 cur2 cur3} {
    lassign [pin_rect Xdac/$net] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    dot via3 $x [expr {$y0 + 0.3}]
    vwire metal3 $x $edge_y0 [expr {$y0 + 0.5}] 0.4
    pin $net metal3 [expr {$x - 0.2}] $edge_y0 [expr {$x + 0.2}] [expr {$edge_y0 + 1.0}]
}

# DAC supplies: vss straight into the inner ring, vdd under it to the outer
lassign [pin_rect Xdac/vss] x0 y0 x1 y1
rect metal4 $x0 $vss_bottom $x1 $y1
lassign [pin_rect Xdac/vdd] x0 y0 x1 y1
set x [expr {($x0 + $x1) / 2.0}]
dot via3 $x [expr {$y0 + 0.3}]
vwire metal3 $x $vdd_bottom [expr {$y0 + 0.5}] 0.4
dot via3 $x $vdd_bottom

# Band code: the bank's pins step down on metal3, one level each, and turn
# right on metal2, which couples less to the tank riser they pass under
set level [expr {$bank_y0 - 0.6}]
foreach net {band2 band1 band0} {
    lassign [pin_rect Xbank/$net] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    rect metal3 $x0 [expr {$level - 0.165}] $x1 $y1
    paint_rect metal2 [expr {$x - 0.14}] [expr {$level - 0.185}] [expr {$x + 0.14}] [expr {$level + 0.185}]
    paint_rect via2 [expr {$x - 0.14}] [expr {$level - 0.14}] [expr {$x + 0.14}] [expr {$level + 0.14}]
    hwire metal2 $level $x $edge_x1 0.3
    pin $net metal2 [expr {$edge_x1 - 1.0}] [expr {$level - 0.15}] $edge_x1 [expr {$level + 0.15}]
    set level [expr {$level - 0.7}]
}

# Bank supplies: out on metal1 under the risers, one each way, and up the
# bank's sides on metal3 to the rings' top sides
set level [expr {$level - 0.2}]
foreach {net side ring_y} [list vss -1 $vss_top vdd 1 $vdd_top] {
    lassign [pin_rect Xbank/$net] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    set side_x [expr {$side > 0 ? $bank_x1 + 1.5 : $bank_x0 - 1.5}]
    rect metal1 $x0 [expr {$level - 0.15}] $x1 $y1
    hwire metal1 $level $x $side_x 0.3
    stack $side_x $level metal1 metal3
    vwire metal3 $side_x $level $ring_y 0.6
    dot via3 $side_x $ring_y
    set level [expr {$level - 0.6}]
}

# Core ground: its outer rail to the right vss ring at the middle of the sources' height
set y [expr {$core_y0 + 16.5}]
set x [expr {$core_x1 - 0.5}]
dot via3 $x $y
hwire metal4 $y [expr {$x - 0.2}] $vss_right 1.0

# Tune voltage: from the right edge under the rings on metal3, then over
# the core's outer rails on metal4 to the vtune rail
set y [pin_y Xcore/vtune]
set rail_x [expr {$core_x1 - 6.9}]
set turn_x [expr {$core_x1 + 1.5}]
hwire metal3 $y $turn_x $edge_x1 0.6
dot via3 $turn_x $y
hwire metal4 $y $rail_x $turn_x 0.6
dot via3 $rail_x $y
pin vtune metal3 [expr {$edge_x1 - 1.0}] [expr {$y - 0.3}] $edge_x1 [expr {$y + 0.3}]

# Bias block outputs leave its face on metal5 from their metal4 pins.
# The varactor ladder taps run right to the core's left rails and drop to
# the tops of the rails; the rails stand 1.6 um apart from the vss rail in.
set channel_left [expr {$bias_x0 - [gap channel] / 2.0}]
set channel_right [expr {($bias_x1 + $core_x0) / 2.0}]
foreach {net offset} {vvar2 2.1 vvar1 3.7 vvar0 5.3} {
    set px [pin_x Xbias/$net]
    set py [pin_y Xbias/$net]
    set rail_x [expr {$core_x0 + $offset}]
    set rail_y [pin_y Xcore/$net]
    dot via4 $px $py
    hwire metal5 $py $px $rail_x 1.6
    dot via4 $rail_x $py
    vwire metal4 $rail_x $rail_y $py 1.0
    dot via3 $rail_x $rail_y
}

# Gate bias: down the gap beside the core, then on metal2 through the
# channel above the DAC, where it passes under srcp's bar, and up to the
# core's feed line
set px [pin_x Xbias/vbias]
set py [pin_y Xbias/vbias]
set run_y [expr {$core_y0 - [gap core_dac] / 2.0}]
set tap_x [expr {[pin_x Xcore/vbias] - 16.5}]
set tap_y [pin_y Xcore/vbias]
dot via4 $px $py
hwire metal5 $py $px $channel_right 1.6
dot via4 $channel_right $py
vwire metal4 $channel_right $run_y $py 1.0
stack $channel_right $run_y metal4 metal2
hwire metal2 $run_y $channel_right $tap_x 0.4
vwire metal2 $tap_x $run_y $tap_y 0.4
dot via1 $tap_x $tap_y

# DAC reference: along the left channel and under the DAC
set px [pin_x Xbias/vbn]
set py [pin_y Xbias/vbn]
set run_y [expr {$bottom - [gap channel] / 2.0}]
set dac_x [pin_x Xdac/vbn]
hwire metal4 $py $channel_left $px 0.6
vwire metal4 $channel_left $run_y $py 1.0
hwire metal4 $run_y $channel_left $dac_x 0.6
vwire metal4 $dac_x $run_y [pin_y Xdac/vbn] 0.6

# Buffer bias: up the left channel, across above the bank, and under the
# tank bar on metal2 to the buffer's foot
set px [pin_x Xbias/vbuf]
set py [pin_y Xbias/vbuf]
set run_y [expr {$bank_y1 + [gap bank_buffer] / 2.0}]
set end_x [expr {$buffer_x0 + 2.8}]
set foot_x [pin_x Xbuffer/vbuf]
hwire metal4 $py $channel_left $px 0.6
vwire metal4 $channel_left $py $run_y 1.0
hwire metal4 $run_y $channel_left $end_x 0.6
stack $end_x $run_y metal4 metal2
hwire metal2 $run_y $end_x $foot_x 0.4
vwire metal2 $foot_x $run_y [pin_y Xbuffer/vbuf] 0.3

# Reference current in from the left edge on metal5
set px [pin_x Xbias/iref]
set py [pin_y Xbias/iref]
dot via4 $px $py
hwire metal5 $py $edge_x0 $px 1.6
pin iref metal5 $edge_x0 [expr {$py - 0.8}] [expr {$edge_x0 + 1.0}] [expr {$py + 0.8}]

# Bias supplies: vss left to the inner ring, vdd up under it to the outer
lassign [pin_rect Xbias/vss] x0 y0 x1 y1
set py [expr {($y0 + $y1) / 2.0}]
hwire metal3 $py [expr {$vss_left - 1.5}] $x1 1.0
stack_area $vss_left $py metal3 metal4 2.4 0.8
lassign [pin_rect Xbias/vdd] x0 y0 x1 y1
set px [expr {($x0 + $x1) / 2.0}]
vwire metal3 $px $y0 [expr {$vdd_top + 0.8}] 2.0
foreach dx {-0.5 0.5} {
    foreach dy {-0.5 0.5} {
        dot via3 [expr {$px + $dx}] [expr {$vdd_top + $dy}]
    }
}

# Supply pins: vdd on the outer ring at the top edge by the buffer, vss
# from the inner ring under the outer one to the bottom edge by the DAC
set x [expr {$core_x0 + 33.5}]
pin vdd metal4 [expr {$x - 2.5}] [expr {$edge_y1 - 1.0}] [expr {$x + 2.5}] $edge_y1
rect metal3 [expr {$x - 2.5}] $edge_y0 [expr {$x + 2.5}] [expr {$vss_bottom + 2.0}]
foreach dx {-1.8 -0.9 0 0.9 1.8} {
    foreach dy {-1.0 0 1.0} {
        dot via3 [expr {$x + $dx}] [expr {$vss_bottom + $dy}]
    }
}
pin vss metal3 [expr {$x - 2.5}] $edge_y0 [expr {$x + 2.5}] [expr {$edge_y0 + 1.0}]

# A second vss pin on the top edge takes the buffer's tail current, which
# would otherwise run round half the ring to the bottom (about 6 mV)
set x [expr {$buffer_x0 - 9.0}]
rect metal3 [expr {$x - 2.5}] [expr {$vss_top - 2.0}] [expr {$x + 2.5}] $edge_y1
foreach dx {-1.8 -0.9 0 0.9 1.8} {
    foreach dy {-1.0 0 1.0} {
        dot via3 [expr {$x + $dx}] [expr {$vss_top + $dy}]
    }
}
pin vss metal3 [expr {$x - 2.5}] [expr {$edge_y1 - 1.0}] [expr {$x + 2.5}] $edge_y1

# Coil ports of the tank on the top edge
foreach net {outp outn} {
    set x [dict get $tank $net]
    pin $net metal5 [expr {$x - 0.8}] [expr {$edge_y1 - 1.0}] [expr {$x + 0.8}] $edge_y1
}

select top cell
puts [format "vco_macro: %.2f x %.2f um" [expr {$edge_x1 - $edge_x0}] [expr {$edge_y1 - $edge_y0}]]
drc catchup
puts "DRC count: [drc list count total]"
file mkdir build/layout build/lef
gds write build/layout/vco_macro.gds
lef write build/lef/vco_macro.lef -hide
quit -noprompt
