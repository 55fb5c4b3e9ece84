# Common testbench around the vco top level, for the command benches
package require Tcl 8.6
package provide vco_bench 1.0

namespace eval ::bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
lappend auto_path [file join $::bench::root lib] [file join $::bench::root trim] [file join $::bench::root measure]
package require vco_spice
package require vco_negres
package require vco_loss

namespace eval ::bench {
    variable stop 50e-9
    variable step 7e-12
    variable cycles 10
    variable point_count 0
    variable decks 0
    variable condition {}
    variable started [clock milliseconds]
}

# Corner and sample, as signoff hands them over
proc ::bench::setup {} {
    variable condition
    foreach name {HEADER NETLIST DIR VDD TEMP CORNER} {
        if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
            error "bench: SIGNOFF_$name is not set; run this bench through signoff"
        }
    }
    foreach name {HEADER NETLIST} {
        if {![file readable $::env(SIGNOFF_$name)]} {
            error "bench: $::env(SIGNOFF_$name) can't be read"
        }
    }
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    set condition [dict create vdd $::env(SIGNOFF_VDD) temp $::env(SIGNOFF_TEMP) \
        corner $::env(SIGNOFF_CORNER) seed $seed dir $::env(SIGNOFF_DIR)]
    file mkdir [file join $::env(SIGNOFF_DIR) runs]
    return $condition
}

proc ::bench::vdd {} {
    variable condition
    return [dict get $condition vdd]
}

proc ::bench::log {line} {
    variable condition
    set handle [open [file join [dict get $condition dir] bench.log] a]
    puts $handle $line
    close $handle
}

# Figures go to stdout, one 'name = value' line each
proc ::bench::figure {name value} {
    if {![string is double -strict $value]} {
        error "bench: figure $name is '$value', not a number"
    }
    puts [format "%s = %.6g" $name $value]
}

proc ::bench::code_bits {code width} {
    set bits {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend bits [expr {($code >> $bit) & 1}]
    }
    return $bits
}

# The radio's drive and load around the macro. Supply, codes and tune are
# parameters, so one deck serves a whole batch of points.
proc ::bench::fixture {{supply dc} {codes {}}} {
    set values [dict merge {vt 0.6 b0 0 b1 0 b2 0 c0 0 c1 0 c2 0 c3 0} $codes]
    set text "\n.param vsup={vdd}"
    dict for {name value} $values {
        append text " $name=$value"
    }
    append text {

* supply through 1 ohm
}
    if {$supply eq "step"} {
        append text "Vsupply supply 0 PWL(0 0 1n {vsup})\n"
    } else {
        append text "Vsupply supply 0 {vsup}\n"
    }
    append text {Rsupply supply vdd 1

* reference current, 1 Mohm and 0.5 pF at the pin
Iref vdd iref {iref}
Rref vdd iref 1Meg
Cref iref 0 0.5p

* tune voltage through 1 kohm, 10 pF at the pin
Vtune tune_source 0 {vt}
Rtune tune_source vtune 1k
Ctune vtune 0 10p

* code pins from 0 V or vdd through 1 kohm
Vband0 band0_source 0 {b0*vsup}
Vband1 band1_source 0 {b1*vsup}
Vband2 band2_source 0 {b2*vsup}
Rband0 band0_source band0 1k
Rband1 band1_source band1 1k
Rband2 band2_source band2 1k
Vcur0 cur0_source 0 {c0*vsup}
Vcur1 cur1_source 0 {c1*vsup}
Vcur2 cur2_source 0 {c2*vsup}
Vcur3 cur3_source 0 {c3*vsup}
Rcur0 cur0_source cur0 1k
Rcur1 cur1_source cur1 1k
Rcur2 cur2_source cur2 1k
Rcur3 cur3_source cur3 1k

Xdut vdd 0 iref vtune band0 band1 band2 cur0 cur1 cur2 cur3 lop lon vco

* divider input: one nfet_01v8 gate a side, drain and source at 0.3 V, 20 fF of wire
Vdivider divider 0 0.3
Xdividerp divider lop divider 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xdividern divider lon divider 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Cwirep lop 0 20f
Cwiren lon 0 20f
}
    return $text
}

# Deck text with the corner's models, the cells and the top level
proc ::bench::deck {name body control} {
    variable root
    variable condition
    variable decks
    incr decks
    set path [file join [dict get $condition dir] runs $name.sp]
    set handle [open $path w]
    puts $handle "* $name at [dict get $condition corner]"
    puts $handle ".include \"$::env(SIGNOFF_HEADER)\""
    puts $handle ".include \"$::env(SIGNOFF_NETLIST)\""
    puts $handle ".include \"[file join $root cells vco.spice]\""
    puts $handle $body
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle $control
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    return $path
}

proc ::bench::code_values {band current vtune} {
    lassign [code_bits $band 3] b0 b1 b2
    lassign [code_bits $current 4] c0 c1 c2 c3
    return [dict create vt $vtune b0 $b0 b1 $b1 b2 $b2 c0 $c0 c1 $c1 c2 $c2 c3 $c3]
}

proc ::bench::settings {band current vtune {supply ""}} {
    if {$supply eq ""} {
        set supply [vdd]
    }
    set text "alterparam vsup=$supply\n"
    dict for {name value} [code_values $band $current $vtune] {
        append text "alterparam $name=$value\n"
    }
    return "${text}reset\n"
}

# One point from a kicked tank, at a fixed step. Ten periods at the end
# give the frequency, and half their peak-to-peak the swing. The window
# holds them down to 3.85 GHz.
#
# The point runs 50 ns because the varactor wells and their ladder taps take
# the oscillation's rectified charge after the kick and settle over about
# 40 ns, and the frequency follows them.
#
# The trapezoidal rule turns a tank of frequency f into one of
# atan(pi f h)/(pi h) at step h, so the measured frequency is unwarped with
# tan(). That takes out about 0.38% at 7 ps (doc/accuracy.rst).
proc ::bench::point_control {band current vtune what {supply ""}} {
    variable stop
    variable step
    variable cycles
    set window [expr {$stop - ($cycles + 2) / 4.2e9}]
    set text [settings $band $current $vtune $supply]
    append text "save v(xdut.outp) v(xdut.outn) v(lop) v(lon) v(vdd) i(vsupply)\n"
    append text "tran $step $stop 0 $step\n"
    append text "let vd = v(xdut.outp)-v(xdut.outn)\n"
    append text "meas tran tfirst when vd=0 rise=1 td=$window\n"
    append text "meas tran tlast when vd=0 rise=[expr {$cycles + 1}] td=$window\n"
    append text "let warped = $cycles/(tlast-tfirst)\n"
    append text "let freq = tan(pi*warped*$step)/(pi*$step)\n"
    append text "print freq\n"
    append text "meas tran vhigh max vd from=tfirst to=tlast\n"
    append text "meas tran vlow min vd from=tfirst to=tlast\n"
    append text "let swing = (vhigh-vlow)/2\n"
    append text "print swing\n"
    if {"lo" in $what} {
        append text "let vlo = v(lop)-v(lon)\n"
        append text "meas tran lohigh max vlo from=tfirst to=tlast\n"
        append text "meas tran lolow min vlo from=tfirst to=tlast\n"
        append text "let lo = (lohigh-lolow)/2\n"
        append text "print lo\n"
    }
    if {"power" in $what} {
        append text "let supplypower = -v(vdd)*i(vsupply)\n"
        append text "meas tran poweravg avg supplypower from=tfirst to=tlast\n"
        append text "let power = poweravg\n"
        append text "print power\n"
    }
    append text "destroy all\n"
    return $text
}

proc ::bench::kick {} {
    return "\n* kick: 100 ps of 1 mA across the tank\nIkick xdut.outp xdut.outn PULSE(0 1m 50p 10p 10p 100p 1)\n"
}

# A batch of points in one ngspice process, so every point sees the same sample
proc ::bench::run_points {name points what} {
    variable point_count
    set control ""
    if {![llength $points]} {
        error "bench: no points asked"
    }
    foreach point $points {
        lassign $point band current vtune supply
        append control [point_control $band $current $vtune $what $supply]
    }
    set path [deck $name "[fixture][kick]" $control]
    set text [::spice::run $path]
    incr point_count [llength $points]
    set result {}
    foreach quantity {freq swing lo power} {
        if {$quantity in [list freq swing {*}$what]} {
            dict set result $quantity [::spice::take $text $quantity [llength $points]]
        }
    }
    return $result
}

proc ::bench::write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# Trim callback: frequency and swing of each {band vtune} at one code
proc ::bench::measure {current points} {
    variable decks
    set list {}
    foreach point $points {
        lassign $point band vtune
        lappend list [list $band $current $vtune]
    }
    set found [run_points "point[expr {$decks + 1}]" $list {}]
    set result {}
    foreach point $list freq [dict get $found freq] swing [dict get $found swing] {
        log [format "point band %d code %d vtune %s: %.6g Hz, %.4g V" {*}$point $freq $swing]
        lappend result [list $freq $swing]
    }
    return $result
}

proc ::bench::frequencies {current points} {
    return [lmap pair [measure $current $points] {lindex $pair 0}]
}

proc ::bench::trim {} {
    package require vco_trim
    set result [::trim::search ::bench::measure]
    foreach line [dict get $result steps] {
        log "trim: $line"
    }
    log "trim: band [dict get $result band] current [dict get $result current] window [dict get $result vlow] to [dict get $result vhigh] V, [dict get $result points] points"
    return $result
}

# A point the search already measured, or empty
proc ::bench::known {trim current band vtune} {
    foreach entry [dict get $trim measured] {
        lassign $entry code which voltage freq swing
        if {$code == $current && $which == $band && abs($voltage - $vtune) < 1e-6} {
            return [list $freq $swing]
        }
    }
    return {}
}

# Noise current density across the drains at 4.87 GHz at these codes, in
# A/sqrt(Hz), referred from .noise
proc ::bench::noise_density {codes} {
    return [lindex [noise_run $codes 0] 0]
}

# The density and, with parts, ngspice's output with every device's own
# contribution (one point per summary)
proc ::bench::noise_run {codes parts} {
    variable point_count
    set summary [expr {$parts ? 1 : ""}]
    set print [expr {$parts ? "all" : "density"}]
    set control "noise v(xdut.outp,xdut.outn) Iprobe lin 1 4.87e9 4.87e9 $summary\nsetplot noise1\nlet density = inoise_spectrum\nprint $print\n"
    set text [::spice::run [deck noise [noise_body $codes] $control]]
    set density [lindex [::spice::take $text density] 0]
    incr point_count
    return [list $density $text]
}

proc ::bench::noise_body {codes} {
    return "[fixture dc $codes]\nIprobe xdut.outp xdut.outn dc 0 ac 1\n"
}

# Share in percent of each device group in the output noise of noise_run
# with parts, and the sum of the shares
proc ::bench::noise_shares {codes text} {
    variable root
    set found [::loss::noise_parts $text]
    # the levels a device's path goes through: the top level, the macro's
    # blocks and the core's devices; a path stops at any other block
    set cells [dict create "" [::loss::elements [noise_body $codes]] \
        vco [::loss::elements [::spice::read_source [file join $root cells vco.spice] bench] vco] \
        vco_macro [::loss::elements [cells_text] vco_macro] \
        vco_core [::loss::elements [cells_text] vco_core]]
    set elements {}
    dict for {device power} [dict get $found parts] {
        set element [::loss::owner $device $cells]
        dict set element share [expr {100.0 * $power / [dict get $found total]}]
        dict set element name $device
        lappend elements $element
    }
    set groups {core_pair varactor gate_feed band_bank buffer source_coil tank_coil dac bias rest}
    set shares [::loss::group $elements [list ::loss::vco_group [sections]] $groups]
    return [list $shares [expr {100.0 * [dict get $found ratio]}]]
}

# Seeded white noise of that density across the tank, for a transient at
# one sample every sample_time. trnoise can't be seeded, so trrandom serves.
proc ::bench::noise_source {density sample_time} {
    set sigma [expr {$density * sqrt(1.0 / (2 * $sample_time))}]
    return "\n* seeded noise across the tank, sized from the .noise run\nInoise xdut.outp xdut.outn dc 0 trrandom(2 $sample_time 0 $sigma 0)\n"
}

# The top level with the tank coil taken out and 1 H chokes for the drains'
# DC, with the tail on or off (without_coil)
proc ::bench::circuit_without_coil {tail} {
    set text [::spice::read_source [file join $::bench::root cells vco.spice] bench]
    set ports [expr {$tail eq "off" ? [macro_ports] : {}}]
    return [without_coil $text $tail $ports]
}

# The lines of cells/vco.spice (text) as a top level, without the tank coil.
# With the tail off, the macro's tail pin, found by its place among the
# macro's ports, goes to a node of its own (tail_open): the DAC then drives
# nothing and the source coils' common point carries no current. An edit
# that would change nothing (no Xmacro line, no tail port, a pin that
# reaches no coil) is an error, since the passive runs would then read the
# active core.
proc ::bench::without_coil {text tail ports} {
    if {$tail ni {on off}} {
        error "bench: tail '$tail' is neither on nor off"
    }
    set kept {}
    set opened {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(\.subckt|\.ends|xtank\s)} $line]} {
            continue
        }
        if {$tail eq "off" && [regexp -nocase {^\s*xmacro\s} $line]} {
            lassign [open_tail $line $ports] line common
            lappend opened $common
        }
        lappend kept $line
    }
    set text "[join $kept \n]\nVground vss 0 0\n* DC feed in place of the tank coil\nLfeedp vdd outp 1\nLfeedn vdd outn 1\n"
    if {$tail eq "on"} {
        return $text
    }
    if {[llength $opened] != 1} {
        error "bench: cells/vco.spice has [llength $opened] Xmacro lines, expected one to open the tail from"
    }
    set common [lindex $opened 0]
    set reached 0
    foreach line $kept {
        regsub {(;|\s\$\s).*$} [string tolower $line] {} body
        set words [regexp -all -inline {\S+} $body]
        if {[string match x* [lindex $words 0]] && [lindex $words 0] ne "xmacro" && $common in [lrange $words 1 end-1]} {
            set reached 1
        }
    }
    if {!$reached} {
        error "bench: the macro's tail net '$common' reaches no source coil or other instance, so opening it changes nothing"
    }
    append text "* tail off: the macro's tail pin is opened from the source coils' common point.\n"
    append text "* 1 Gohm keeps that point's DC; the core pair then carries about 1 nA, with no gm to speak of.\n"
    append text "Rtailopen $common vss 1G\n"
    return $text
}

# The Xmacro line with its tail pin on tail_open, and the net it had
proc ::bench::open_tail {line ports} {
    set position [lsearch -exact [string tolower $ports] tail]
    if {$position < 0} {
        error "bench: the macro's ports ($ports) have no tail, so the tail can't be opened"
    }
    regsub {(;|\s\$\s).*$} $line {} body
    set words [regexp -all -inline {\S+} $body]
    if {[llength [lsearch -all -glob $words *=*]]} {
        error "bench: the Xmacro line has parameters, which this edit doesn't expect: $line"
    }
    set nets [lrange $words 1 end-1]
    if {[string tolower [lindex $words end]] ne "vco_macro"} {
        error "bench: the Xmacro line is not an instance of vco_macro: $line"
    }
    if {[llength $nets] != [llength $ports]} {
        error "bench: the Xmacro line has [llength $nets] nets for the macro's [llength $ports] ports: $line"
    }
    set common [string tolower [lindex $nets $position]]
    if {$common in {0 vss tail_open}} {
        error "bench: the macro's tail pin is on '$common' where the source coils were expected: $line"
    }
    lset nets $position tail_open
    return [list "[lindex $words 0] [join $nets] [lindex $words end]" $common]
}

# The simulated netlist with its .include lines read in place, and the
# macro's ports in it
proc ::bench::cells_text {} {
    variable cells_text
    if {![info exists cells_text]} {
        set cells_text [::spice::netlist_text $::env(SIGNOFF_NETLIST) bench]
    }
    return $cells_text
}

proc ::bench::macro_ports {} {
    set cells [::spice::subcircuits [cells_text]]
    if {![dict exists $cells vco_macro]} {
        error "bench: no vco_macro in $::env(SIGNOFF_NETLIST)"
    }
    return [dict get $cells vco_macro ports]
}

# The same, as one file in the run folder, for the loss partition, which
# must see the cells it takes apart
proc ::bench::cells_file {} {
    variable cells_file
    if {![info exists cells_file]} {
        set cells_file [write_file [file join $::env(SIGNOFF_DIR) runs cells.read_in.spice] [cells_text]]
    }
    return $cells_file
}

proc ::bench::across {name codes tail} {
    set dir [file join $::env(SIGNOFF_DIR) runs]
    set includes [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    set netlist [across_netlist $name $codes $tail]
    ::bench::incr_points
    return [::negres::impedance $netlist outp outn -include $includes -dir $dir -name $name]
}

proc ::bench::across_netlist {name codes tail} {
    set dir [file join $::env(SIGNOFF_DIR) runs]
    set text [string map {"Xdut vdd 0 iref vtune band0 band1 band2 cur0 cur1 cur2 cur3 lop lon vco" ""} [::bench::fixture dc $codes]]
    return [::bench::write_file [file join $dir $name.cir] "$text\n[::bench::circuit_without_coil $tail]"]
}

# Loss conductance across the drains of each block group, tail off and
# tank coil out, from the power each absorbs. The core is taken apart line
# by line, and the macro around it block by block. The port's own Re(Y)
# from the same run comes back as port.
proc ::bench::losses {name codes} {
    set dir [file join $::env(SIGNOFF_DIR) runs]
    set includes [list $::env(SIGNOFF_HEADER) [cells_file]]
    set netlist [across_netlist $name $codes off]
    ::bench::incr_points
    set found [::loss::partition $netlist outp outn -include $includes -inside vco_core -dir $dir -name $name]
    set groups {band_bank varactor gate_feed buffer source_coil rest}
    set sums [::loss::group [dict get $found elements] ::bench::loss_group $groups]
    return [dict create port [dict get $found conductance] groups $sums]
}

# The core pair, DAC and bias block count as the rest in the loss table.
proc ::bench::loss_group {element} {
    set group [::loss::vco_group [sections] $element]
    if {$group in {core_pair dac bias}} {
        return rest
    }
    return $group
}

# Instance names of the varactor sections in the core's schematic, which the
# extracted core's section nodes carry (xsp0_vx)
proc ::bench::sections {} {
    variable root
    variable section_names
    if {![info exists section_names]} {
        set section_names {}
        foreach element [::loss::elements [::spice::read_source [file join $root cells vco_core.spice] bench] vco_core] {
            if {[dict get $element model] eq "vco_varactor_section"} {
                lappend section_names [dict get $element name]
            }
        }
        if {![llength $section_names]} {
            error "bench: no varactor section in cells/vco_core.spice"
        }
    }
    return $section_names
}

proc ::bench::conductance {pair} {
    lassign $pair real imaginary
    return [expr {$real / ($real * $real + $imaginary * $imaginary)}]
}

# The tank coil's loss conductance, inductance and susceptance across the
# drains at 4.87 GHz
proc ::bench::coil {} {
    set dir [file join $::env(SIGNOFF_DIR) runs]
    set includes [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    set path [write_file [file join $dir coil.cir] "Xtank outp outn vdd tank_coil\nVdd vdd 0 0\n"]
    lassign [::negres::impedance $path outp outn -include $includes -dir $dir -name coil] rcoil xcoil
    set omega [expr {2 * acos(-1) * 4.87e9}]
    set magnitude [expr {$rcoil * $rcoil + $xcoil * $xcoil}]
    return [list [expr {$rcoil / $magnitude}] [expr {$xcoil / $omega}] [expr {$xcoil / $magnitude}]]
}

proc ::bench::incr_points {{count 1}} {
    variable point_count
    variable decks
    incr point_count $count
    incr decks
}

# CPU of this bench and of the ngspice runs it waited for, from the kernel's
# own count (Linux, 100 ticks a second)
proc ::bench::cpu_seconds {} {
    set handle [open /proc/self/stat]
    set text [read $handle]
    close $handle
    set fields [string range $text [expr {[string last ")" $text] + 2}] end]
    lassign [lrange $fields 11 14] user system children_user children_system
    foreach value [list $user $system $children_user $children_system] {
        if {![string is integer -strict $value]} {
            error "bench: can't read the CPU count from /proc/self/stat"
        }
    }
    return [expr {($user + $system + $children_user + $children_system) / 100.0}]
}

proc ::bench::finish {} {
    variable point_count
    variable decks
    figure sim_points $point_count
    figure sim_decks $decks
    figure bench_seconds [expr {([clock milliseconds] - $::bench::started) / 1000.0}]
    set cpu [cpu_seconds]
    figure bench_cpu_seconds $cpu
    if {$point_count > 0} {
        figure cpu_seconds_per_point [expr {$cpu / $point_count}]
    }
}

# Top-level error handling for a bench script
proc ::bench::main {script} {
    # a script may end early with return
    if {[catch {uplevel #0 $script} message options] == 1} {
        puts stderr "bench failed: $message"
        catch {::bench::log "bench failed: $message\n[dict get $options -errorinfo]"}
        exit 1
    }
    exit 0
}
