# Block simulations at the run's corner, and the Verilog-A tank's parameters fitted to them
source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] device.tcl]

namespace eval ::model {
    variable frequency 4.87e9
    variable omega [expr {2 * acos(-1) * 4.87e9}]
    variable code 8
    variable tune 0.6
    variable bands {0 1 2 3 4 5 6 7}
    variable values [dict create]
    variable core {}
}

proc ::model::set_value {name value} {
    variable values
    if {![string is double -strict $value] || $value != $value} {
        error "model: parameter $name is '$value'"
    }
    dict set values $name $value
}

proc ::model::value {name} {
    variable values
    return [dict get $values $name]
}

# A block deck with the corner's models and cells, and no top level. Values
# go through files written by wrdata, since ngspice's notes on stderr can
# land inside a printed line.
proc ::model::simulate {name body control} {
    incr ::bench::decks
    set runs [file join $::env(SIGNOFF_DIR) runs]
    file delete {*}[glob -nocomplain -directory $runs $name.*.txt]
    set path [file join $runs $name.sp]
    set handle [open $path w]
    puts $handle "* $name, block alone at $::env(SIGNOFF_CORNER)"
    puts $handle ".include \"$::env(SIGNOFF_HEADER)\""
    puts $handle ".include \"$::env(SIGNOFF_NETLIST)\""
    puts $handle $body
    puts $handle ".control\nset num_threads=1\nset appendwrite\nset wr_singlescale"
    puts $handle $control
    puts $handle ".endc\n.end"
    close $handle
    return [::spice::run $path]
}

proc ::model::keep {deck name vectors} {
    return "wrdata [file join $::env(SIGNOFF_DIR) runs $deck.$name.txt] [join $vectors]\n"
}

# Rows that keep wrote, each without its scale
proc ::model::kept {deck name count width} {
    set path [file join $::env(SIGNOFF_DIR) runs $deck.$name.txt]
    if {![file readable $path]} {
        error "model: $deck wrote no $name values"
    }
    return [::spice::wrdata_rows $path $count $width model]
}

# The gates and varactor wells of the core, found in the netlist
proc ::model::core_nodes {} {
    set cells [::spice::subcircuits [::spice::netlist_text $::env(SIGNOFF_NETLIST) model]]
    if {![dict exists $cells vco_core]} {
        error "model: no vco_core in $::env(SIGNOFF_NETLIST)"
    }
    set mapping [dict create 0 0]
    foreach port [dict get $cells vco_core ports] {
        dict set mapping $port [expr {$port eq "vss" ? 0 : $port}]
    }
    set found [dict create]
    set list [::spice::devices $cells vco_core xcore $mapping]
    foreach device $list {
        lassign $device path nodes type
        if {[string match *nfet* $type]} {
            lassign $nodes drain gate source
            foreach side {p n} {
                if {[lsort [list $drain $source]] eq [lsort [list out$side src$side]]} {
                    dict set found gate$side $gate
                }
            }
        }
    }
    foreach device $list {
        lassign $device path nodes type
        if {![string match *cap_var* $type]} {
            continue
        }
        set well [lindex $nodes 1]
        set side ""
        set section ""
        foreach other $list {
            lassign $other otherPath otherNodes otherType
            if {$well ni $otherNodes} {
                continue
            }
            if {[string match *cap_mim* $otherType]} {
                foreach candidate {p n} {
                    if {"src$candidate" in $otherNodes} {
                        set side $candidate
                    }
                }
            }
        }

        # the feed may be drawn as resistor segments in series, so the
        # resistor chain is followed from the well to its tap
        set reached [list $well]
        set fresh [list $well]
        while {[llength $fresh] && $section eq ""} {
            set next {}
            foreach other $list {
                lassign $other otherPath otherNodes otherType
                if {![string match *res* $otherType]} {
                    continue
                }
                set terminals [lrange $otherNodes 0 1]
                set touching 0
                foreach net $terminals {
                    if {$net in $fresh} {
                        set touching 1
                    }
                }
                if {!$touching} {
                    continue
                }
                foreach net $terminals {
                    foreach candidate {0 1 2} {
                        if {$net eq "vvar$candidate"} {
                            set section $candidate
                        }
                    }
                    if {$net ni $reached && ![string match vvar* $net]} {
                        lappend reached $net
                        lappend next $net
                    }
                }
            }
            set fresh $next
        }
        if {$side eq "" || $section eq ""} {
            error "model: can't place the varactor well $well"
        }
        dict set found well$side$section $well
    }
    foreach key {gatep gaten wellp0 wellp1 wellp2 welln0 welln1 welln2} {
        if {![dict exists $found $key]} {
            error "model: the core has no $key"
        }
    }
    return $found
}

# Bias block alone: gate bias, mirror gates and varactor biases
proc ::model::bias {} {
    set names {vbias vbn vbuf vvar0 vvar1 vvar2}
    simulate bias {
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 1Meg
Cref iref 0 0.5p
Xbias iref vbias vbn vbuf vvar0 vvar1 vvar2 vdd 0 bias
} "op\n[keep bias levels [lmap name $names {string cat v( $name )}]]"
    set result [dict create]
    foreach name $names value [lindex [kept bias levels 1 [llength $names]] 0] {
        dict set result $name $value
    }
    return $result
}

# Tank and source coils alone, series inductance and loss of each half
proc ::model::coils {} {
    variable frequency
    variable omega
    simulate coils {
Xtank outp outn 0 tank_coil
Itank outn outp dc 0 ac 1
Xsource a 0 source_coil
Isource 0 a dc 0 ac 1
} "ac lin 1 $frequency $frequency
let tank_re = real(v(outp)-v(outn))
let tank_im = imag(v(outp)-v(outn))
let source_re = real(v(a))
let source_im = imag(v(a))
[keep coils impedance {tank_re tank_im source_re source_im}]"
    lassign [lindex [kept coils impedance 1 4] 0] tankRe tankIm sourceRe sourceIm
    set_value r_tank [expr {$tankRe / 2}]
    set_value l_tank [expr {$tankIm / 2 / $omega}]
    set_value r_source $sourceRe
    set_value l_source [expr {$sourceIm / $omega}]
}

# Core alone with a bench tail current split into the two sources
proc ::model::core_point {bias current drain} {
    simulate core_op "
Xcore outp outn srcp srcn vtune vbias vvar0 vvar1 vvar2 0 vco_core
Vdrainp outp 0 $drain
Vdrainn outn 0 $drain
Isourcep srcp 0 [expr {$current / 2}]
Isourcen srcn 0 [expr {$current / 2}]
Vtune vtune 0 $::model::tune
Vbias vbias 0 [dict get $bias vbias]
Vvar0 vvar0 0 [dict get $bias vvar0]
Vvar1 vvar1 0 [dict get $bias vvar1]
Vvar2 vvar2 0 [dict get $bias vvar2]
" "op\n[keep core_op sources {v(srcp) v(srcn)}]"
    return [lindex [kept core_op sources 1 2] 0]
}

# Current DAC alone at code 8 with its tail held, and 0.2 V above for the
# output conductance
proc ::model::dac {bias tail} {
    variable frequency
    variable omega
    simulate dac "
Vdd vdd 0 {vdd}
Vbn vbn 0 [dict get $bias vbn]
Vtail tail 0 $tail ac 1
Vcur0 cur0 0 0
Vcur1 cur1 0 0
Vcur2 cur2 0 0
Vcur3 cur3 0 {vdd}
Xdac tail vbn cur0 cur1 cur2 cur3 vdd 0 current_dac
" "op
let tail_current = -i(vtail)
[keep dac current tail_current]
alter vtail dc=[expr {$tail + 0.2}]
op
let tail_current = -i(vtail)
[keep dac current tail_current]
alter vtail dc=$tail
ac lin 1 $frequency $frequency
let tail_im = -imag(i(vtail))
[keep dac admittance tail_im]"
    lassign [kept dac current 2 1] low high
    set_value i_tail $low
    set_value g_tail [expr {($high - $low) / 0.2}]
    set_value v_tail0 $tail
    return [expr {[lindex [kept dac admittance 1 1] 0 0] / $omega}]
}

# Core nodes by key: the model's nodes and the AC grounds around them
proc ::model::node {key} {
    variable core
    switch -glob -- $key {
        dp { return outp }
        dn { return outn }
        sp { return srcp }
        sn { return srcn }
        gp { return [dict get $core gatep] }
        gn { return [dict get $core gaten] }
        w?? { return [dict get $core well[string range $key 1 end]] }
        tune { return vtune }
        bias { return vbias }
        var? { return v$key }
    }
    error "model: no core node $key"
}

# Core alone with every node of interest held by a source
proc ::model::held_core {levels} {
    set text "Xcore outp outn srcp srcn vtune vbias vvar0 vvar1 vvar2 0 vco_core\n"
    dict for {key level} $levels {
        append text "V$key [node $key] 0 $level ac 0\n"
    }
    return $text
}

# Admittance matrix at the held levels, one column for each excited key
proc ::model::core_matrix {levels excited} {
    variable frequency
    set rows [dict keys $levels]
    set vectors {}
    set lets ""
    foreach row $rows {
        lappend vectors yre_$row yim_$row
        append lets "let yre_$row = -real(i(v$row))\nlet yim_$row = -imag(i(v$row))\n"
    }
    set control ""
    foreach column $excited {
        append control "alter v$column acmag=1\nac lin 1 $frequency $frequency\n$lets"
        append control [keep core_matrix columns $vectors]
        append control "alter v$column acmag=0\n"
    }
    simulate core_matrix [held_core $levels] $control
    set matrix [dict create]
    foreach column $excited values [kept core_matrix columns [llength $excited] [expr {2 * [llength $rows]}]] {
        foreach row $rows {re im} $values {
            dict set matrix $row $column [list $re $im]
        }
    }
    return $matrix
}

# Drain current of the p transistor over source, gate and drain levels
proc ::model::core_currents {levels sources gates drains} {
    set control ""
    foreach source $sources {
        set gateStep [expr {[lindex $gates 1] - [lindex $gates 0]}]
        set drainStep [expr {[lindex $drains 1] - [lindex $drains 0]}]
        append control "alter vsp dc=$source\n"
        append control "dc vgp [expr {$source + [lindex $gates 0]}] [expr {$source + [lindex $gates end] + $gateStep / 10}] $gateStep"
        append control " vdp [expr {$source + [lindex $drains 0]}] [expr {$source + [lindex $drains end] + $drainStep / 10}] $drainStep\n"
        append control "let drain_current = -i(vdp)\n"
        append control [keep core_iv currents drain_current]
    }
    simulate core_iv [held_core $levels] $control
    set rows [kept core_iv currents [expr {[llength $sources] * [llength $gates] * [llength $drains]}] 1]
    set points {}
    set row 0
    foreach source $sources {
        foreach drain $drains {
            foreach gate $gates {
                lappend points [list $gate $drain $source [lindex $rows $row 0]]
                incr row
            }
        }
    }
    return $points
}

# Gate and drain rows of the p transistor's admittance over a bias grid, as
# capacitances: gate-drain and gate-source from the gate row, drain-gate and
# drain-source from the drain row
proc ::model::core_capacitances {levels biases} {
    variable frequency
    variable omega
    set control ""
    foreach bias $biases {
        lassign $bias vgs vds vs
        append control "alter vsp dc=$vs\nalter vgp dc=[expr {$vs + $vgs}]\nalter vdp dc=[expr {$vs + $vds}]\n"
        foreach {column rows} {dp {gp} sp {gp dp} gp {dp}} {
            append control "alter v$column acmag=1\nac lin 1 $frequency $frequency\n"
            foreach row $rows {
                append control "let c_$row = imag(i(v$row))/$omega\n"
            }
            append control [keep core_cv $column [lmap row $rows {string cat c_ $row}]]
            append control "alter v$column acmag=0\n"
        }
    }
    simulate core_cv [held_core $levels] $control
    set count [llength $biases]
    set result {}
    foreach bias $biases drain [kept core_cv dp $count 1] source [kept core_cv sp $count 2] gate [kept core_cv gp $count 1] {
        lassign $source gs ds
        lappend result [list {*}$bias [lindex $drain 0] $gs [lindex $gate 0] $ds]
    }
    return $result
}

proc ::model::device_parameters {names list} {
    variable values
    set p $values
    foreach name $names value $list {
        dict set p $name $value
    }
    return $p
}

# Drain current residuals, relative above a floor of 0.3 mA, and the
# operating point's gm, gds and gmb, weighted as ten points each
proc ::model::current_residuals {names points slopes list} {
    set p [device_parameters $names $list]
    set result {}
    foreach point $points {
        lassign $point vgs vds vs measured
        set modelled [::device::drain_current $p $vgs $vds $vs]
        lappend result [expr {($modelled - $measured) / (abs($measured) + 3e-4)}]
    }
    lassign $slopes vg vd vs gate drain source
    foreach modelled [::device::slopes ::device::drain_current $p $vg $vd $vs] measured [list $gate $drain $source] {
        lappend result [expr {10 * ($modelled - $measured) / abs($measured)}]
    }
    return $result
}

proc ::model::fit_current {points slopes} {
    set names {beta v_t0 k_body v_smooth theta lambda k_sat v_sat0 dibl}
    set start {0.03 0.55 0.15 0.07 0.5 0.05 0.5 0.05 0.05}
    set steps {1e-5 1e-5 1e-5 1e-5 1e-5 1e-5 1e-5 1e-5 1e-5}
    lassign [::fit::levenberg [list ::model::current_residuals $names $points $slopes] $start $steps 60] fitted spread
    foreach name $names value $fitted {
        set_value $name $value
    }
    ::bench::log [format "core current fit: %s, rms error %.3g" \
        [join [lmap name $names value $fitted {format "%s %.4g" $name $value}] ", "] $spread]
    return $spread
}

# Capacitance residuals in fF: gate row (gd, gs) and drain row (dg, ds)
proc ::model::charge_residuals {grid list} {
    variable values
    lassign $list channel threshold smooth kcharge vcharge gd gs ds
    set p [dict merge $values [dict create v_tq $threshold v_smoothq $smooth k_charge $kcharge v_charge0 $vcharge]]
    set result {}
    foreach point $grid {
        lassign $point vgs vds vs measuredGd measuredGs measuredDg measuredDs
        set vg [expr {$vs + $vgs}]
        set vd [expr {$vs + $vds}]
        lassign [::device::slopes ::device::gate_charge $p $vg $vd $vs] qgg qgd qgs
        lassign [::device::slopes ::device::drain_charge $p $vg $vd $vs] qdg qdd qds
        lappend result [expr {$gd - $channel * $qgd - $measuredGd * 1e15}]
        lappend result [expr {$gs - $channel * $qgs - $measuredGs * 1e15}]
        lappend result [expr {$gd + $channel * $qdg - $measuredDg * 1e15}]
        lappend result [expr {$ds + $channel * $qds - $measuredDs * 1e15}]
    }
    return $result
}

proc ::model::fit_charge {grid} {
    set start [list 40 [expr {[value v_t0] - 0.2}] 0.1 1.0 0.05 15 15 260]
    set steps {1e-3 1e-5 1e-5 1e-5 1e-5 1e-3 1e-3 1e-3}
    lassign [::fit::levenberg [list ::model::charge_residuals $grid] $start $steps 60] fitted spread
    lassign $fitted channel threshold smooth kcharge vcharge
    set_value c_channel [expr {$channel * 1e-15}]
    set_value v_tq $threshold
    set_value v_smoothq $smooth
    set_value k_charge $kcharge
    set_value v_charge0 $vcharge
    ::bench::log [format "core charge fit: c_channel %.4g fF, v_tq %.4g, v_smoothq %.4g, k_charge %.4g, v_charge0 %.4g, fixed gd %.4g gs %.4g ds %.4g fF, rms error %.3g fF" \
        {*}$fitted $spread]
    return $spread
}

# The p transistor's own admittance at a bias, rows and columns g d s
proc ::model::device_matrix {vg vd vs} {
    variable values
    variable omega
    lassign [::device::slopes ::device::drain_current $values $vg $vd $vs] ig id is
    set channel [value c_channel]
    set gate [lmap slope [::device::slopes ::device::gate_charge $values $vg $vd $vs] {expr {$channel * $slope}}]
    set drain [lmap slope [::device::slopes ::device::drain_charge $values $vg $vd $vs] {expr {-$channel * $slope}}]
    set matrix [dict create]
    foreach column {g d s} current [list $ig $id $is] qg $gate qd $drain {
        dict set matrix g $column [list 0.0 [expr {$omega * $qg}]]
        dict set matrix d $column [list $current [expr {$omega * $qd}]]
        dict set matrix s $column [list [expr {-$current}] [expr {-$omega * ($qg + $qd)}]]
    }
    return $matrix
}

# Linear capacitances and resistors of the core: the measured matrix at the
# operating point less the transistors' own part, each pair averaged over
# the two halves
proc ::model::core_elements {matrix levels} {
    variable omega
    set residual $matrix
    foreach side {p n} {
        set device [device_matrix [dict get $levels g$side] [dict get $levels d$side] [dict get $levels s$side]]
        foreach row {g d s} {
            foreach column {g d s} {
                lassign [dict get $residual $row$side $column$side] re im
                lassign [dict get $device $row $column] deviceRe deviceIm
                dict set residual $row$side $column$side [list [expr {$re - $deviceRe}] [expr {$im - $deviceIm}]]
            }
        }
    }
    foreach side {p n} {
        ::bench::log [format "core residual at the operating point, %s side: gm %.3g mS, gds %.3g mS, source %.3g mS left over" $side \
            [expr {[lindex [dict get $residual d$side g$side] 0] * 1e3}] [expr {[lindex [dict get $residual s$side d$side] 0] * -1e3}] \
            [expr {[lindex [dict get $residual s$side s$side] 0] * 1e3}]]
    }

    # capacitance of a pair, from both of its entries
    set pair [list apply {{residual omega a b} {
        set ab [lindex [dict get $residual $a $b] 1]
        set ba [lindex [dict get $residual $b $a] 1]
        return [expr {-($ab + $ba) / (2 * $omega)}]
    }} $residual $omega]
    set mean [list apply {{pair a b c d} {
        return [expr {([{*}$pair $a $b] + [{*}$pair $c $d]) / 2}]
    }} $pair]

    # The fitted channel charge does not share BSIM's transcapacitances, so
    # the residual of a transistor pair is not reciprocal. Its reciprocal
    # part is a capacitor and the rest a transcapacitance; dropping the rest
    # left about 1 fF a side too much across the drains.
    set skew [list apply {{residual omega a b c d} {
        set total 0.0
        foreach {x y} [list $a $b $c $d] {
            set xy [lindex [dict get $residual $x $y] 1]
            set yx [lindex [dict get $residual $y $x] 1]
            set total [expr {$total + ($xy - $yx) / (2 * $omega)}]
        }
        return [expr {$total / 2}]
    }} $residual $omega]
    set_value t_gd [{*}$skew gp dp gn dn]
    set_value t_gs [{*}$skew gp sp gn sn]
    set_value t_ds [{*}$skew dp sp dn sn]

    set_value c_ds [{*}$mean dp sp dn sn]
    set_value c_gd [{*}$mean gp dp gn dn]
    set_value c_gs [{*}$mean gp sp gn sn]
    set_value c_c [{*}$mean gp dn gn dp]
    set_value c_dd [{*}$pair dp dn]
    set_value c_ss [{*}$pair sp sn]
    set_value c_gg [{*}$pair gp gn]
    set blocks {}
    foreach side {p n} {
        foreach section {0 1 2} {
            lappend blocks [{*}$pair s$side w$side$section]
        }
    }
    set_value c_block [expr {[tcl::mathop::+ {*}$blocks] / 6.0}]

    # whatever a node has beyond its modelled pairs goes to ground
    set modelled {
        d {s c_ds g c_gd other_g c_c other_d c_dd}
        s {d c_ds g c_gs other_s c_ss w0 c_block w1 c_block w2 c_block}
        g {d c_gd s c_gs other_d c_c other_g c_gg}
        w {s c_block}
    }
    foreach {kind target} {d c_drain s c_source g c_gate w c_well} {
        set capacitances {}
        set conductances {}
        foreach side {p n} other {n p} {
            foreach section [expr {$kind eq "w" ? {0 1 2} : {""}}] {
                set key $kind$side$section
                lassign [dict get $residual $key $key] re im
                set capacitance [expr {$im / $omega}]
                dict for {partner name} [dict get $modelled $kind] {
                    set capacitance [expr {$capacitance - [value $name]}]
                }
                if {$kind eq "w"} {
                    # the varactor to vtune is modelled on its own
                    lassign [dict get $residual tune $key] tuneRe tuneIm
                    set capacitance [expr {$capacitance + $tuneIm / $omega}]
                    set re [expr {$re + $tuneRe}]
                }
                lappend capacitances $capacitance
                lappend conductances $re
            }
        }
        set_value $target [expr {[tcl::mathop::+ {*}$capacitances] / double([llength $capacitances])}]
        if {$kind eq "g"} {
            set_value r_gate [expr {[llength $conductances] / double([tcl::mathop::+ {*}$conductances])}]
        }
        if {$kind eq "w"} {
            set_value r_well [expr {[llength $conductances] / double([tcl::mathop::+ {*}$conductances])}]
        }
    }
}

# Varactor sections held at their bias while vtune is swept: the branch from
# each well to vtune, as a series loss and capacitance, against the
# voltage across it
proc ::model::varactor_sweep {levels tunes} {
    variable frequency
    variable omega
    set wells {wp0 wp1 wp2 wn0 wn1 wn2}
    set control "alter vtune acmag=1\n"
    foreach tune $tunes {
        append control "alter vtune dc=$tune\nac lin 1 $frequency $frequency\n"
        foreach well $wells {
            append control "let re_$well = real(i(v$well))\nlet im_$well = imag(i(v$well))\n"
        }
        append control [keep varactor branches [concat {*}[lmap well $wells {list re_$well im_$well}]]]
    }
    simulate varactor [held_core $levels] $control
    set points {}
    foreach tune $tunes row [kept varactor branches [llength $tunes] [expr {2 * [llength $wells]}]] {
        foreach well $wells {re im} $row {
            set magnitude [expr {$re * $re + $im * $im}]
            set u [expr {$tune - [dict get $levels $well]}]
            lappend points [list $u [expr {$re / $magnitude}] [expr {$magnitude / ($im * $omega)}]]
        }
    }
    return $points
}

proc ::model::capacitance_residuals {points list} {
    set p [device_parameters {c_var0 c_var1 u_var1 w_var1 c_var2 u_var2 w_var2} \
        [lmap value $list index {0 1 2 3 4 5 6} {expr {$index in {0 1 4} ? $value * 1e-15 : $value}}]]
    return [lmap point $points {
        lassign $point u loss capacitance
        expr {([::device::varactor_capacitance $p $u] - $capacitance) * 1e15}
    }]
}

proc ::model::loss_residuals {points list} {
    set p [device_parameters {r_var0 r_var1 r_var2 u_rvar w_rvar w_rbump} $list]
    return [lmap point $points {
        lassign $point u loss capacitance
        expr {[::device::varactor_loss $p $u] - $loss}
    }]
}

proc ::model::fit_varactor {points} {
    set low Inf
    set high 0
    foreach point $points {
        lassign $point u loss capacitance
        set low [expr {min($low, $capacitance * 1e15)}]
        set high [expr {max($high, $capacitance * 1e15)}]
    }
    set swing [expr {($high - $low) / 2}]
    set start [list [expr {($high + $low) / 2}] [expr {$swing * 0.55}] 0.33 0.22 [expr {$swing * 0.45}] 0.24 0.125]
    lassign [::fit::levenberg [list ::model::capacitance_residuals $points] $start \
        {1e-3 1e-3 1e-5 1e-5 1e-3 1e-5 1e-5} 80] fitted spread
    foreach name {c_var0 c_var1 u_var1 w_var1 c_var2 u_var2 w_var2} value $fitted index {0 1 2 3 4 5 6} {
        set_value $name [expr {$index in {0 1 4} ? $value * 1e-15 : $value}]
    }
    ::bench::log [format "varactor C-V fit: %s, rms error %.3g fF" \
        [join [lmap value $fitted {format %.4g $value}] " "] $spread]

    set losses [lmap point $points {lindex $point 1}]
    set mean [expr {[tcl::mathop::+ {*}$losses] / [llength $losses]}]
    lassign [::fit::levenberg [list ::model::loss_residuals $points] [list $mean 0 $mean 0.15 0.05 0.2] \
        {1e-4 1e-4 1e-4 1e-5 1e-5 1e-5} 80] fitted lossSpread
    foreach name {r_var0 r_var1 r_var2 u_rvar w_rvar w_rbump} value $fitted {
        set_value $name $value
    }
    ::bench::log [format "varactor loss fit: %s, rms error %.3g ohm" \
        [join [lmap value $fitted {format %.4g $value}] " "] $lossSpread]
    return $spread
}

# Series loss and capacitance of an admittance at the test frequency
proc ::model::series {re im} {
    variable omega
    set magnitude [expr {$re * $re + $im * $im}]
    if {!($im > 0)} {
        error "model: admittance $re + j$im is not capacitive"
    }
    # a lossless branch keeps 1 mohm, since the model divides by it
    return [list [expr {max($re / $magnitude, 1e-3)}] [expr {$magnitude / ($im * $omega)}]]
}

# A load on both tank nodes, from the admittances at outp (own) and outn
# (other) when outp is driven. The branch to ground sets the common mode
# and the branch across the rest of the differential mode. The loss of the
# differential mode is kept exactly, and a branch that would need a
# negative loss gets none, which keeps the model passive.
proc ::model::tank_load {prefix own other} {
    lassign $own ownRe ownIm
    lassign $other otherRe otherIm
    set differential [expr {max($ownRe - $otherRe, 0.0)}]
    set ground [expr {min(max($ownRe + $otherRe, 0.0), $differential)}]
    set across [expr {($differential - $ground) / 2}]
    lassign [series $ground [expr {$ownIm + $otherIm}]] r c
    set_value r_${prefix}_ground $r
    set_value c_${prefix}_ground $c
    lassign [series $across [expr {-$otherIm}]] r c
    set_value r_${prefix}_across $r
    set_value c_${prefix}_across $c
}

# Band bank alone at every code, its tank nodes held at the drains' level:
# the admittances at outp and outn with outp driven
proc ::model::bank {drain} {
    variable frequency
    variable bands
    set control "alter vp acmag=1\n"
    foreach band $bands {
        lassign [::bench::code_bits $band 3] b0 b1 b2
        foreach bit {0 1 2} level [list $b0 $b1 $b2] {
            append control "alter vb$bit dc=[expr {$level * $::env(SIGNOFF_VDD)}]\n"
        }
        append control "ac lin 1 $frequency $frequency\n"
        append control "let pp_re = -real(i(vp))\nlet pp_im = -imag(i(vp))\nlet np_re = -real(i(vn))\nlet np_im = -imag(i(vn))\n"
        append control [keep bank admittance {pp_re pp_im np_re np_im}]
    }
    simulate bank ".param b0=0 b1=0 b2=0\nVp outp 0 $drain ac 0\nVn outn 0 $drain ac 0\n[bank_circuit]" $control
    return [lmap row [kept bank admittance [llength $bands] 4] {
        lassign $row ppRe ppIm npRe npIm
        list [list $ppRe $ppIm] [list $npRe $npIm]
    }]
}

proc ::model::bank_circuit {} {
    return {
Vdd vdd 0 {vdd}
Vb0 drive0 0 {b0*vdd}
Vb1 drive1 0 {b1*vdd}
Vb2 drive2 0 {b2*vdd}
Rb0 drive0 band0 1k
Rb1 drive1 band1 1k
Rb2 drive2 band2 1k
Xbank outp outn band0 band1 band2 vdd 0 band_bank
}
}

proc ::model::set_bank {band own other} {
    tank_load bank $own $other
    foreach kind {ground across} {
        foreach part {r c} {
            set_value ${part}_bank_$kind$band [value ${part}_bank_$kind]
            dict unset ::model::values ${part}_bank_$kind
        }
    }
}

# LO buffer alone with the divider gates of the bench fixture on its outputs
proc ::model::buffer_circuit {bias} {
    set load {}
    foreach line [split [::bench::fixture] \n] {
        if {[regexp -nocase {^\s*(vdivider|xdivider|cwire)} $line]} {
            lappend load $line
        }
    }
    if {[llength $load] != 5} {
        error "model: the bench fixture's divider load is not where expected"
    }
    return "
Vdd vdd 0 {vdd}
Vbuf vbuf 0 [dict get $bias vbuf]
Xbuffer outp outn lop lon vbuf vdd 0 lo_buffer
[join $load \n]
"
}

proc ::model::buffer {bias drain} {
    variable frequency
    simulate buffer "Vp outp 0 $drain ac 1\nVn outn 0 $drain ac 0\n[buffer_circuit $bias]" "ac lin 1 $frequency $frequency
let pp_re = -real(i(vp))
let pp_im = -imag(i(vp))
let np_re = -real(i(vn))
let np_im = -imag(i(vn))
[keep buffer admittance {pp_re pp_im np_re np_im}]"
    lassign [lindex [kept buffer admittance 1 4] 0] ppRe ppIm npRe npIm
    return [list [list $ppRe $ppIm] [list $npRe $npIm]]
}

# LO buffer under a differential voltage held on its inputs: each side's
# differential capacitance, with the two polarities averaged as the swing
# averages them. The pair switching takes the gates' channel charge away,
# which the operating point alone does not show.
proc ::model::buffer_swing {bias drain} {
    variable frequency
    variable omega
    set differences [grid 0 1.6 0.1]
    set control ""
    foreach difference $differences {
        foreach sign {1 -1} {
            set half [expr {$sign * $difference / 2}]
            append control "alter vp dc=[expr {$drain + $half}]\nalter vn dc=[expr {$drain - $half}]\n"
            append control "ac lin 1 $frequency $frequency\nlet side = imag(-i(vp))\n"
            append control [keep buffer_swing side side]
        }
    }
    simulate buffer_swing "Vp outp 0 $drain ac 1\nVn outn 0 $drain ac -1\n[buffer_circuit $bias]" $control
    set rows [kept buffer_swing side [expr {2 * [llength $differences]}] 1]
    set points {}
    foreach difference $differences {plus minus} $rows {
        lappend points [list $difference [expr {($plus + $minus) / (2 * $omega)}]]
    }
    set top [lindex $points 0 1]
    return [lmap point $points {
        lassign $point difference capacitance
        list $difference [expr {$top - $capacitance}]
    }]
}

proc ::model::buffer_residuals {points list} {
    set p [device_parameters {c_buffer_swing u_buffer w_buffer} [list [expr {[lindex $list 0] * 1e-15}] {*}[lrange $list 1 end]]]
    return [lmap point $points {
        lassign $point difference drop
        expr {([::device::buffer_drop $p $difference] - $drop) * 1e15}
    }]
}

proc ::model::fit_buffer_swing {points} {
    set high [lindex $points end 1]
    lassign [::fit::levenberg [list ::model::buffer_residuals $points] [list [expr {$high * 1e15}] 0.4 0.2] \
        {1e-3 1e-5 1e-5} 80] fitted spread
    foreach name {c_buffer_swing u_buffer w_buffer} value $fitted index {0 1 2} {
        set_value $name [expr {$index == 0 ? $value * 1e-15 : $value}]
    }
    ::bench::log [format "buffer swing fit: %.3g fF drop, u %.3g V, w %.3g V, rms error %.3g fF" \
        [lindex $fitted 0] [lindex $fitted 1] [lindex $fitted 2] $spread]
}

# Wiring capacitance on the tank nets (outp outn srcp srcn tail): the
# macro's own wiring, its capacitor lines in $SIGNOFF_NETLIST (the blocks'
# insides are in their own decks), and the coil leads in cells/vco.spice.
# What is counted, for the differential mode at 4.87 GHz:
# - from a tank net to ground or to any net that is not a tank net (vbias,
#   vdd, a varactor tap, a net inside the macro): to ground on that tank net;
# - between the two drains or the two sources: across them (dd, ss), with
#   c_dd and c_ss, which loads each side by twice the value in this mode;
#   from a drain to its own source: with c_ds (ds, both sides together);
# - between other tank nets (a drain and the other side's source, a source
#   and the tail): to ground at both ends, as the core's own unmodelled
#   pairs are;
# - between two nets that are neither: nothing.
proc ::model::wires {} {
    set top [::spice::subcircuits [::spice::read_source [file join $::bench::root cells vco.spice] model]]
    set cells [::spice::subcircuits [::spice::netlist_text $::env(SIGNOFF_NETLIST) model]]
    if {![dict exists $cells vco_macro]} {
        error "model: no vco_macro in $::env(SIGNOFF_NETLIST), so the macro's wiring can't be read"
    }
    if {![dict exists $top vco]} {
        error "model: no vco in cells/vco.spice"
    }

    # the macro's ports on the top level's nets, through its one instance
    set instances [lsearch -all -inline -index end [dict get $top vco lines] vco_macro]
    if {[llength $instances] != 1} {
        error "model: cells/vco.spice has [llength $instances] instances of vco_macro, expected one"
    }
    set nets [lrange [lindex $instances 0] 1 end-1]
    set ports [dict get $cells vco_macro ports]
    if {[llength $nets] != [llength $ports]} {
        error "model: the macro's instance has [llength $nets] nets for its [llength $ports] ports"
    }
    set outer [dict create]
    foreach port $ports net $nets {
        dict set outer $port $net
    }

    set found [dict create outp 0.0 outn 0.0 srcp 0.0 srcn 0.0 tail 0.0 dd 0.0 ss 0.0 ds 0.0]
    set lines [lmap words [dict get $cells vco_macro lines] {list macro $words}]
    lappend lines {*}[lmap words [dict get $top vco lines] {list top $words}]
    foreach entry $lines {
        lassign $entry level words
        set kind [string index [lindex $words 0] 0]
        if {$kind in {x .}} {
            continue
        }
        if {$kind ne "c"} {
            error "model: '[join $words]' in the $level level's wiring is not a capacitor, which the model can't place"
        }
        if {[llength $words] != 4} {
            error "model: can't read the capacitor '[join $words]'"
        }
        lassign $words name a b value
        set pair {}
        foreach net [list $a $b] {
            if {$level eq "macro"} {
                set net [expr {[dict exists $outer $net] ? [dict get $outer $net] : "macro.$net"}]
            }
            lappend pair [expr {$net in {outp outn srcp srcn tail} ? $net : ""}]
        }
        set value [::spice::number $value]
        switch -- [lsort $pair] {
            {outn outp} { dict set found dd [expr {[dict get $found dd] + $value}] }
            {srcn srcp} { dict set found ss [expr {[dict get $found ss] + $value}] }
            {outp srcp} - {outn srcn} { dict set found ds [expr {[dict get $found ds] + $value}] }
            default {
                foreach net $pair {
                    if {$net ne ""} {
                        dict set found $net [expr {[dict get $found $net] + $value}]
                    }
                }
            }
        }
    }
    ::bench::log [format "wiring: %s fF" [join [lmap {key value} $found {format "%s %.3g" $key [expr {$value * 1e15}]}] ", "]]
    return $found
}

proc ::model::grid {from to step} {
    set list {}
    for {set index 0} {$from + $index * $step <= $to + $step / 10} {incr index} {
        lappend list [expr {$from + $index * $step}]
    }
    return $list
}

# Every parameter from the block simulations at the corner of this run
proc ::model::extract {} {
    set vdd $::env(SIGNOFF_VDD)
    set ::model::core [::model::core_nodes]
    ::model::set_value f_test $::model::frequency

    # bias, coils and tail current
    set bias [::model::bias]
    foreach name {vbias vvar0 vvar1 vvar2} {
        ::model::set_value [string map {vbias v_bias vvar v_var} $name] [dict get $bias $name]
    }
    ::model::coils
    set nominal [expr {(6 + $::model::code) * 0.2e-3}]
    set drain [expr {$vdd - $nominal / 2 * [::model::value r_tank]}]
    lassign [::model::core_point $bias $nominal $drain] sourceP sourceN
    set tail [expr {($sourceP + $sourceN) / 2 - $nominal / 2 * [::model::value r_source]}]
    set tailCapacitance [::model::dac $bias $tail]
    set current [::model::value i_tail]
    set drain [expr {$vdd - $current / 2 * [::model::value r_tank]}]
    lassign [::model::core_point $bias $current $drain] sourceP sourceN

    # core held at its operating point
    set levels [dict create dp $drain dn $drain sp $sourceP sn $sourceN \
        gp [dict get $bias vbias] gn [dict get $bias vbias]]
    foreach side {p n} {
        foreach section {0 1 2} {
            dict set levels w$side$section [dict get $bias vvar$section]
        }
    }
    dict set levels tune $::model::tune
    dict set levels bias [dict get $bias vbias]
    foreach section {0 1 2} {
        dict set levels var$section [dict get $bias vvar$section]
    }
    set matrix [::model::core_matrix $levels {dp dn sp sn gp gn wp0 wp1 wp2 wn0 wn1 wn2 tune}]

    # transistor current and charge, over the swing of a source node
    ::model::set_value v_sref $sourceP
    set sources [list $sourceP [expr {$sourceP + 0.2}] [expr {$sourceP + 0.4}]]
    set points [::model::core_currents $levels $sources [::model::grid -0.3 1.4 0.1] [::model::grid 0 1.3 0.1]]
    set gm [lindex [dict get $matrix dp gp] 0]
    set gds [expr {-[lindex [dict get $matrix sp dp] 0]}]
    set sourceSlope [lindex [dict get $matrix dp sp] 0]
    ::model::fit_current $points [list [dict get $bias vbias] $drain $sourceP $gm $gds $sourceSlope]
    set biases {}
    foreach source $sources {
        foreach vgs [::model::grid -0.2 1.4 0.2] {
            foreach vds {0.05 0.15 0.3 0.5 0.8 1.1} {
                lappend biases [list $vgs $vds $source]
            }
        }
    }
    ::model::fit_charge [::model::core_capacitances $levels $biases]
    ::model::core_elements $matrix $levels

    # varactor sections against their bias
    ::model::fit_varactor [::model::varactor_sweep $levels [::model::grid -0.6 1.8 0.05]]

    # loads on the tank nodes
    set bankPairs [::model::bank $drain]
    foreach band $::model::bands pair $bankPairs {
        ::model::set_bank $band {*}$pair
    }
    set bufferPair [::model::buffer $bias $drain]
    ::model::tank_load buffer {*}$bufferPair
    ::model::fit_buffer_swing [::model::buffer_swing $bias $drain]
    set wires [::model::wires]
    ::model::set_value c_drain [expr {[::model::value c_drain] + ([dict get $wires outp] + [dict get $wires outn]) / 2}]
    ::model::set_value c_source [expr {[::model::value c_source] + ([dict get $wires srcp] + [dict get $wires srcn]) / 2}]
    ::model::set_value c_tail [expr {$tailCapacitance + [dict get $wires tail]}]
    ::model::set_value c_dd [expr {[::model::value c_dd] + [dict get $wires dd]}]
    ::model::set_value c_ss [expr {[::model::value c_ss] + [dict get $wires ss]}]
    ::model::set_value c_ds [expr {[::model::value c_ds] + [dict get $wires ds] / 2}]
    ::bench::log "model parameters: $::model::values"
}
