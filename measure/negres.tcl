# Port impedance of a netlist at one frequency, from a one-point ngspice .ac
package require Tcl 8.6
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require vco_spice
package provide vco_negres 1.0

namespace eval ::negres {
    variable defaultFrequency 4.87e9
    variable groundNames {0 gnd}
    namespace export impedance measure conductance
}

# Re(Z) and Im(Z) in ohms between plus and minus, driven by 1 A of AC
# current into plus. Nodes must be plain top-level names.
proc ::negres::impedance {netlist plus minus args} {
    variable defaultFrequency
    set frequency $defaultFrequency
    set includes {}
    set dir ""
    set name negres
    if {[llength $args] % 2} {
        error "negres: options come in pairs, got '$args'"
    }
    foreach {option value} $args {
        switch -- $option {
            -freq { set frequency $value }
            -include { set includes $value }
            -dir { set dir $value }
            -name { set name $value }
            default { error "negres: unknown option '$option', expected -freq, -include, -dir or -name" }
        }
    }

    # inputs
    if {![string is double -strict $frequency] || !($frequency > 0) || $frequency == Inf} {
        error "negres: frequency '$frequency' is not a positive number"
    }
    if {$name eq "" || [regexp {[/\\\s]} $name]} {
        error "negres: deck name '$name' is not a plain file name"
    }
    set texts {}
    foreach file [list {*}$includes $netlist] {
        lappend texts [::spice::read_source $file negres]
    }
    CheckNode $plus $netlist $texts
    CheckNode $minus $netlist $texts
    if {[IsGround $plus] && [IsGround $minus] || [string equal -nocase $plus $minus]} {
        error "negres: port '$plus' to '$minus' is shorted"
    }

    # deck
    if {$dir eq ""} {
        set dir [::spice::fresh_folder negres]
    } else {
        file mkdir $dir
    }
    set across [PortVoltage $plus $minus]
    set point [format %.10g $frequency]
    set lines [list "* negres port $plus to $minus at $point Hz"]
    foreach file $includes {
        lappend lines ".include \"[file normalize $file]\""
    }
    lappend lines ".include \"[file normalize $netlist]\""
    lappend lines "inegres_port [PortNode $minus] [PortNode $plus] dc 0 ac 1"
    lappend lines ".option seed=1"
    lappend lines .control "set num_threads=1" "set numdgt=12"
    lappend lines "ac lin 1 $point $point"
    lappend lines "let negres_re = real($across)" "let negres_im = imag($across)"
    lappend lines "print negres_re negres_im"
    lappend lines .endc .end
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle

    # run
    set text [::spice::run $deck [file join $dir $name.log]]
    return [::spice::take $text {negres_re negres_im}]
}

# Re(Z) in ohms where it is negative, otherwise none
proc ::negres::measure {netlist plus minus args} {
    lassign [impedance $netlist $plus $minus {*}$args] real
    if {$real < 0} {
        return $real
    }
    return none
}

# Re(Y) in siemens, negative where the port delivers power
proc ::negres::conductance {netlist plus minus args} {
    lassign [impedance $netlist $plus $minus {*}$args] real imaginary
    set magnitude [expr {$real * $real + $imaginary * $imaginary}]
    if {!($magnitude > 0)} {
        error "negres: port impedance is zero, so there is no admittance"
    }
    return [expr {$real / $magnitude}]
}

proc ::negres::IsGround {node} {
    variable groundNames
    return [expr {[string tolower $node] in $groundNames}]
}

proc ::negres::PortNode {node} {
    if {[IsGround $node]} {
        return 0
    }
    return $node
}

proc ::negres::PortVoltage {plus minus} {
    if {[IsGround $minus]} {
        return "v($plus)"
    }
    if {[IsGround $plus]} {
        return "-v($minus)"
    }
    return "v($plus)-v($minus)"
}

# Look for the node among the connections of top-level element lines.
# ngspice makes a floating node of any name it has not seen, and a
# dotted name reaches a subcircuit port only by accident, so hierarchical
# names are refused here.
proc ::negres::CheckNode {node netlist texts} {
    if {[IsGround $node]} {
        return
    }
    if {$node eq "" || ![regexp {^[^\s().=,;{}]+$} $node]} {
        error "negres: '$node' is not a plain top-level node name"
    }
    foreach text $texts {
        if {[string tolower $node] in [TopNodes $text]} {
            return
        }
    }
    error "negres: node '$node' is not in $netlist or its includes"
}

# Every word after the element name on top-level element lines, less
# parameter assignments and expressions
proc ::negres::TopNodes {text} {
    set words {}
    set depth 0
    set element 0
    foreach line [split [string tolower $text] \n] {
        regsub {(;|\s\$\s|//).*$} $line {} line
        regsub -all {\s*=\s*} $line = line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set first [lindex $fields 0]
        if {$first eq ".subckt"} {
            incr depth
            set element 0
            continue
        }
        if {$first eq ".ends"} {
            incr depth -1
            set element 0
            continue
        }
        if {[string index $first 0] eq "+"} {
            set fields [lreplace $fields 0 0 [string range $first 1 end]]
        } else {
            set element [expr {[string index $first 0] ne "."}]
            set fields [lrange $fields 1 end]
        }
        if {$depth > 0 || !$element} {
            continue
        }
        foreach field $fields {
            if {![regexp {[={}]} $field]} {
                lappend words $field
            }
        }
    }
    return $words
}

