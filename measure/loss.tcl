# Loss conductance of each element across a port, and each device's part of the noise
package require Tcl 8.6
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require vco_spice
package provide vco_loss 1.0

namespace eval ::loss {
    variable defaultFrequency 4.87e9
    namespace export partition elements group vco_group noise_parts owner
}

# Share of Re(Y) at the port of every R and X element, from the power that
# each absorbs under 1 A of AC into plus. Every terminal off ground gets a
# 0 V ammeter, and a share is Re(sum V conj(I)) over |V_port|^2. With
# -inside CELL the device lines of that cell's one instance are measured in
# place of the instance. The instance may sit below the top level (xcore
# inside xmacro); then each cell on the way down is taken apart as well, its
# other instances measured at their pins.
proc ::loss::partition {netlist plus minus args} {
    variable defaultFrequency
    set frequency $defaultFrequency
    set includes {}
    set inside ""
    set dir ""
    set name loss
    if {[llength $args] % 2} {
        error "loss: options come in pairs, got '$args'"
    }
    foreach {option value} $args {
        switch -- $option {
            -freq { set frequency $value }
            -include { set includes $value }
            -inside { set inside [string tolower $value] }
            -dir { set dir $value }
            -name { set name $value }
            default { error "loss: unknown option '$option', expected -freq, -include, -inside, -dir or -name" }
        }
    }

    # inputs
    if {![string is double -strict $frequency] || !($frequency > 0) || $frequency == Inf} {
        error "loss: frequency '$frequency' is not a positive number"
    }
    if {$name eq "" || [regexp {[/\\\s]} $name]} {
        error "loss: deck name '$name' is not a plain file name"
    }
    set plus [string tolower $plus]
    set minus [string tolower $minus]
    if {$plus eq $minus} {
        error "loss: port '$plus' to '$minus' is shorted"
    }
    set top [::spice::read_source $netlist loss]
    set texts [dict create]
    foreach file $includes {
        dict set texts $file [::spice::read_source $file loss]
    }
    set topLines [Lines $top $netlist]
    set nodes {}
    foreach line $topLines {
        if {[dict get $line cell] eq ""} {
            lappend nodes {*}[dict get $line nets]
        }
    }
    foreach node [list $plus $minus] {
        if {$node ne "0" && $node ni $nodes} {
            error "loss: node '$node' is not on a top-level line of $netlist"
        }
    }

    # the instances measured from inside: the cell's one instance and every
    # instance on the way down to it from the top level, so that a cell one
    # level or more below the top (xmacro.xcore) is taken apart too
    set fileLines [dict create]
    foreach file [dict keys $texts] {
        dict set fileLines $file [Lines [dict get $texts $file] $file]
    }
    dict set fileLines $netlist $topLines
    set path {}
    set prefixes [dict create "" ""]
    set steps {}
    if {$inside ne ""} {
        set levels [dict create "" {}]
        set owners [dict create]
        dict for {file lines} $fileLines {
            foreach cell [Cells $lines] {
                dict lappend owners $cell $file
            }
            foreach line $lines {
                if {[dict get $line kind] eq "x"} {
                    dict lappend levels [dict get $line cell] $line
                }
            }
        }
        set paths [Paths $levels $inside "" {}]
        if {![llength $paths]} {
            error "loss: cell '$inside' has no instance under the top level of $netlist"
        }
        if {[llength $paths] > 1} {
            set names [lmap found $paths {join [lmap step $found {lindex $step 1}] .}]
            error "loss: cell '$inside' has [llength $paths] instances ([join $names {, }]) in $netlist, expected one"
        }
        set path [lindex $paths 0]
        set prefix ""
        foreach step $path {
            lassign $step parent name cell
            set count [expr {[dict exists $owners $cell] ? [llength [dict get $owners $cell]] : 0}]
            if {$count != 1} {
                error "loss: cell '$cell' is defined $count times in $netlist and its includes, expected once"
            }
            append prefix $name.
            dict set prefixes $cell $prefix
            lappend steps [list $parent $name]
        }
    }

    # instrumented copies
    if {$dir eq ""} {
        set dir [::spice::fresh_folder loss]
    } else {
        file mkdir $dir
    }
    set elements {}
    set expressions {}
    set copies {}
    foreach file [list {*}$includes $netlist] {
        set text [expr {$file eq $netlist ? $top : [dict get $texts $file]}]
        set lines [dict get $fileLines $file]
        set out {}
        set changed 0
        foreach line $lines {
            set cell [dict get $line cell]
            set kind [dict get $line kind]
            set counted [dict exists $prefixes $cell]
            if {$counted && $kind ni {"" r x c l k v i}} {
                error "loss: can't account for the power of '[dict get $line name]' (type $kind) in $file"
            }
            if {$counted} {
                CheckQuiet $line
            }
            set measured [expr {$counted && $kind in {r x} && [list $cell [dict get $line name]] ni $steps}]
            if {!$measured} {
                lappend out [dict get $line text]
                continue
            }
            set prefix [dict get $prefixes $cell]
            set index [expr {[llength $elements] + 1}]
            lassign [Instrument $line $index $prefix] added terms
            lappend out {*}$added
            lappend expressions "let loss_$index = real([join $terms +])"
            lappend elements [dict create name [dict get $line name] cell $cell \
                kind [dict get $line kind] nets [dict get $line nets] model [dict get $line model]]
            set changed 1
        }
        if {$changed} {
            set copy [file join $dir "$name.[llength $copies].[file tail $file]"]
            WriteText $copy [join $out \n]
            lappend copies $copy
        } else {
            lappend copies [file normalize $file]
        }
    }
    if {![llength $elements]} {
        error "loss: no R or X element to measure in $netlist"
    }

    # deck
    set across [expr {$minus eq "0" ? "v($plus)" : $plus eq "0" ? "-v($minus)" : "v($plus)-v($minus)"}]
    set point [format %.10g $frequency]
    set deck [list "* loss partition, port $plus to $minus at $point Hz"]
    foreach copy $copies {
        lappend deck ".include \"$copy\""
    }
    lappend deck "iloss_port $minus $plus dc 0 ac 1" ".option seed=1"
    lappend deck .control "set num_threads=1" "set numdgt=12" "ac lin 1 $point $point"
    lappend deck "let loss_port_re = real($across)" "let loss_port_im = imag($across)"
    lappend deck {*}$expressions
    set names [list loss_port_re loss_port_im]
    for {set index 1} {$index <= [llength $elements]} {incr index} {
        lappend names loss_$index
    }
    lappend deck "print [join $names]" .endc .end
    set path [file join $dir $name.sp]
    WriteText $path [join $deck \n]

    # run
    set values [::spice::take [::spice::run $path [file join $dir $name.log]] $names]
    set values [lassign $values real imaginary]
    set magnitude [expr {$real * $real + $imaginary * $imaginary}]
    if {!($magnitude > 0)} {
        error "loss: no voltage across the port"
    }
    set result {}
    foreach element $elements power $values {
        dict set element share [expr {$power / $magnitude}]
        lappend result $element
    }
    return [dict create conductance [expr {$real / $magnitude}] elements $result]
}

# Element lines of a netlist, top level or one cell, as records of name,
# kind, nets and model (an X line's cell, empty otherwise)
proc ::loss::elements {text {cell ""}} {
    set cell [string tolower $cell]
    set lines [Lines $text netlist]
    if {$cell ne "" && $cell ni [Cells $lines]} {
        error "loss: no cell '$cell' in the netlist"
    }
    set records {}
    foreach line $lines {
        if {[dict get $line cell] eq $cell && [dict get $line kind] ne ""} {
            lappend records [dict remove $line text tokens]
        }
    }
    return $records
}

# Sum of the shares in each group. The classifier is a command prefix that
# takes an element record and names its group. A group with no element, or
# a name outside the list, is an error.
proc ::loss::group {elements classifier groups} {
    set sums [dict create]
    set counts [dict create]
    foreach group $groups {
        dict set sums $group 0.0
        dict set counts $group 0
    }
    foreach element $elements {
        set group [{*}$classifier $element]
        if {![dict exists $sums $group]} {
            error "loss: element '[dict get $element name]' falls in group '$group', which is not one of: $groups"
        }
        dict set sums $group [expr {[dict get $sums $group] + [dict get $element share]}]
        dict incr counts $group
    }
    dict for {group count} $counts {
        if {$count == 0} {
            error "loss: group '$group' has no element"
        }
    }
    return $sums
}

# Group of an element of the VCO, by its cell and nets. Inside vco_core a
# line on a section's own node (xsp0_vx for section xsp0) or a section
# instance is a varactor section, a resistor from a gate to vbias is a gate
# feed and a transistor is the core pair. Outside the core a block goes by
# its cell, at the top level or inside the macro alike, and a line on lop
# or lon (the divider gates) with the buffer. The top level and the macro
# (vco, vco_macro) must be taken apart, as the core must.
proc ::loss::vco_group {sections element} {
    set nets [dict get $element nets]
    set model [dict get $element model]
    if {[dict get $element cell] eq "vco_core"} {
        if {$model eq "vco_varactor_section"} {
            return varactor
        }
        foreach net $nets {
            foreach section $sections {
                if {[string match -nocase "${section}_*" $net]} {
                    return varactor
                }
            }
        }
        set resistor [expr {[dict get $element kind] eq "r" || [string match *__res_* $model]}]
        set ends [lsort [lrange $nets 0 1]]
        if {$resistor && ($ends eq {gp vbias} || $ends eq {gn vbias})} {
            return gate_feed
        }
        if {[regexp {__[np]fet_} $model]} {
            return core_pair
        }
        return rest
    }
    switch -- $model {
        band_bank { return band_bank }
        lo_buffer { return buffer }
        source_coil { return source_coil }
        tank_coil { return tank_coil }
        current_dac { return dac }
        bias { return bias }
        vco - vco_macro - vco_core {
            error "loss: instance '[dict get $element name]' of $model is not taken apart"
        }
    }
    if {"lop" in $nets || "lon" in $nets} {
        return buffer
    }
    return rest
}

# Each device's output noise power density from the noise1 plot of a
# .noise run with one point per summary, as a dict of device name to V^2/Hz,
# and their sum over onoise_spectrum squared. ngspice prints a device's
# total as onoise_NAME, and its sources under that name plus a last part
# after '_' or '.'.
proc ::loss::noise_parts {text} {
    set values [::spice::values $text]
    set names [dict create]
    foreach name [dict keys $values] {
        if {[regexp {^onoise[._](.+)$} $name -> device]} {
            set value [dict get $values $name]
            if {[llength $value] != 1 || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "loss: noise vector '$name' is '$value', not one finite number"
            }
            dict set names $name $device
        }
    }
    if {![dict exists $names onoise_spectrum]} {
        error "loss: no onoise_spectrum in the noise output"
    }
    set total [expr {[dict get $values onoise_spectrum] ** 2}]
    if {!($total > 0)} {
        error "loss: onoise_spectrum is zero"
    }
    dict unset names onoise_spectrum

    # a device's total, less its sources
    set parts [dict create]
    set sum 0.0
    dict for {name device} $names {
        if {[regexp {^(.*)[._][^._]+$} $name -> stem] && [dict exists $names $stem]} {
            continue
        }
        set power [expr {[dict get $values $name] ** 2}]
        dict set parts $device $power
        set sum [expr {$sum + $power}]
    }
    if {![dict size $parts]} {
        error "loss: no device parts in the noise output; the run needs one point per summary"
    }
    return [dict create total $total parts $parts ratio [expr {$sum / $total}]]
}

# The record that owns an ngspice device name such as
# m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8_lvt. Cells is a dict of cell
# name to its records, with "" for the top level; the path is followed
# through them as far as they go.
proc ::loss::owner {device cells} {
    set device [string tolower $device]
    if {[regexp {^[a-z]\.(.+)$} $device -> path]} {
        set path [split $path .]
    } else {
        set path [list $device]
    }
    set level ""
    set owner {}
    foreach part $path {
        if {![dict exists $cells $level]} {
            break
        }
        set found {}
        foreach record [dict get $cells $level] {
            if {[dict get $record name] eq $part} {
                set found $record
                break
            }
        }
        if {![llength $found]} {
            error "loss: device '$device' has no line '$part' in [expr {$level eq "" ? "the top level" : "cell $level"}]"
        }
        set owner $found
        set level [dict get $found model]
        if {$level eq ""} {
            break
        }
    }
    if {![llength $owner]} {
        error "loss: device '$device' can't be assigned"
    }
    return $owner
}

# Netlist lines as records, continuations joined. Element lines carry
# kind, nets and model, and the cell they sit in ("" at the top level).
proc ::loss::Lines {text source} {
    set joined {}
    foreach raw [split $text \n] {
        set line [string trimright $raw]
        set body [string trim $line]
        if {[string index $body 0] eq "+" && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $body 1 end]"
        } else {
            lappend joined $line
        }
    }
    set records {}
    set cell ""
    set control 0
    foreach line $joined {
        set body [string trim $line]
        regsub {(;|\s\$\s|//).*$} $body {} body
        set record [dict create text $line kind "" cell $cell name "" nets {} model "" tokens {}]
        set lower [string tolower $body]
        if {$control} {
            if {[regexp {^\.endc\y} $lower]} {
                set control 0
            }
            lappend records $record
            continue
        }
        if {$body eq "" || [string index $body 0] eq "*"} {
            lappend records $record
            continue
        }
        if {[string index $body 0] eq "."} {
            set words [regexp -all -inline {\S+} $lower]
            switch -- [lindex $words 0] {
                .subckt {
                    if {$cell ne ""} {
                        error "loss: cell '[lindex $words 1]' is defined inside '$cell' in $source"
                    }
                    set cell [lindex $words 1]
                }
                .ends { set cell "" }
                .control { set control 1 }
            }
            lappend records $record
            continue
        }
        regsub -all {\s*=\s*} $lower = lower
        set tokens [regexp -all -inline {(?:\{[^\}]*\}|[^\s\{])+} $lower]
        set name [lindex $tokens 0]
        set kind [string index $name 0]
        dict set record name $name
        dict set record kind $kind
        dict set record tokens $tokens
        switch -- $kind {
            r - c - l - v - i {
                if {[llength $tokens] < 4 || [string match *=* [lindex $tokens 1]] || [string match *=* [lindex $tokens 2]]} {
                    error "loss: can't read the nodes and value of '$line' in $source"
                }
                dict set record nets [lrange $tokens 1 2]
            }
            k {}
            x {
                set words {}
                foreach token [lrange $tokens 1 end] {
                    if {[string match *=* $token]} {
                        break
                    }
                    lappend words $token
                }
                if {[llength $words] < 2} {
                    error "loss: can't read the nodes and cell of '$line' in $source"
                }
                dict set record nets [lrange $words 0 end-1]
                dict set record model [lindex $words end]
            }
        }
        lappend records $record
    }
    if {$cell ne ""} {
        error "loss: cell '$cell' has no .ends in $source"
    }
    return $records
}

# Instance paths from a level down to every instance of target, each as a
# list of steps {parent name cell}. Levels maps a cell ("" the top level) to
# its X lines; a cell already on the path is not entered again.
proc ::loss::Paths {levels target level trail} {
    set found {}
    if {![dict exists $levels $level]} {
        return {}
    }
    foreach line [dict get $levels $level] {
        set cell [dict get $line model]
        set step [list $level [dict get $line name] $cell]
        if {$cell eq $target} {
            lappend found [list {*}$trail $step]
        } elseif {[dict exists $levels $cell] && $cell ni [lmap entry $trail {lindex $entry 2}]} {
            lappend found {*}[Paths $levels $target $cell [list {*}$trail $step]]
        }
    }
    return $found
}

proc ::loss::Cells {lines} {
    set cells {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} [dict get $line text] -> cell]} {
            lappend cells [string tolower $cell]
        }
    }
    return $cells
}

# The line with an ammeter on every terminal off ground, and the power
# terms of its terminals
proc ::loss::Instrument {line index prefix} {
    set tokens [dict get $line tokens]
    set count [llength [dict get $line nets]]
    set out {}
    set terms {}
    for {set terminal 1} {$terminal <= $count} {incr terminal} {
        set net [lindex $tokens $terminal]
        if {$net eq "0"} {
            continue
        }
        set node loss_${index}_$terminal
        lappend out "vloss_${index}_$terminal $net $node 0"
        lset tokens $terminal $node
        lappend terms "v($prefix$node)*conj(i([expr {$prefix eq "" ? "" : "v.$prefix"}]vloss_${index}_$terminal))"
    }
    if {![llength $terms]} {
        error "loss: every terminal of '[dict get $line name]' is on ground"
    }
    return [list [list {*}$out [join $tokens]] $terms]
}

# A top-level source other than the port would feed power of its own.
proc ::loss::CheckQuiet {line} {
    if {[dict get $line kind] ni {v i}} {
        return
    }
    set tokens [dict get $line tokens]
    set position [lsearch -exact $tokens ac]
    if {$position >= 0} {
        set value [lindex $tokens [expr {$position + 1}]]
        if {![string is double -strict $value] || $value != 0} {
            error "loss: source '[dict get $line name]' has an AC value; the port must be the only drive"
        }
    }
}

proc ::loss::WriteText {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

