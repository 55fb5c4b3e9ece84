# ngspice in batch mode, with strict reading of what it prints
package require Tcl 8.6
package provide vco_spice 1.0

namespace eval ::spice {
    variable errorPattern {(?n)^\s*(Error|ERROR|Fatal|FATAL)\y|^\s*error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|Too (few|many) parameters for subcircuit|could not find a valid modelname|[Nn]o convergence|Warning from checkvalid|IC on non-existent node}
    variable runs 0
}

# Run one deck and return everything ngspice printed. Any error line, a
# non-zero exit or a missing log is an error of the caller's run.
proc ::spice::run {deck {log ""}} {
    variable errorPattern
    variable runs
    if {![file readable $deck]} {
        error "spice: no deck $deck"
    }
    if {$log eq ""} {
        set log [file rootname $deck].log
    }
    incr runs
    set status [catch {exec ngspice -b $deck >& $log} message]
    if {![file readable $log]} {
        error "spice: ngspice left no log for $deck: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -- $errorPattern $text line]} {
        error "spice: ngspice reported '[string trim $line]' in $log"
    }
    if {$status} {
        error "spice: ngspice failed on $deck ($message), see $log"
    }
    return $text
}

# Every 'name = number' line, as a dict of lists in the order printed
proc ::spice::values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)} $line -> name value]} {
            set name [string tolower $name]
            regsub {,.*$} $value {} value
            dict lappend found $name $value
        }
    }
    return $found
}

# The named values, each printed exactly as often as asked and finite
proc ::spice::take {text names {count 1}} {
    set found [values $text]
    set result {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "spice: no value '$name' in the output"
        }
        set list [dict get $found $key]
        if {[llength $list] != $count} {
            error "spice: '$name' printed [llength $list] times, expected $count"
        }
        foreach value $list {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "spice: '$name' is '$value', not a finite number"
            }
        }
        lappend result {*}$list
    }
    return $result
}

# A netlist value with an optional scale and nothing after it. Trailing
# letters are refused rather than skipped, because a scale skipped with
# them changes the value by orders of magnitude (1a would read as 1).
proc ::spice::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?$} $text -> mantissa suffix]} {
        error "spice: can't read the value '$text'"
    }

    # scan, not expr, so that a leading zero is not taken as octal
    scan $mantissa %g value
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    if {[catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "spice: the value '$text' is not finite"
    }
    return $value
}

proc ::spice::count {} {
    variable runs
    return $runs
}

# A readable file's text, or an error that names the caller
proc ::spice::read_source {file who} {
    if {![file isfile $file] || ![file readable $file]} {
        error "$who: cannot read '$file'"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

# A new run folder under the working folder, prefix.pid.count
proc ::spice::fresh_folder {prefix} {
    for {set count 1} {$count <= 1000} {incr count} {
        set folder [file join [pwd] $prefix.[pid].$count]
        if {![file exists $folder]} {
            file mkdir $folder
            return $folder
        }
    }
    error "$prefix: no free run folder under [pwd]"
}

# A netlist with its .include lines read in place, a relative include taken
# from the including file's folder
proc ::spice::netlist_text {path {who spice}} {
    set lines {}
    foreach line [split [read_source $path $who] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> included]} {
            if {[file pathtype $included] ne "absolute"} {
                set included [file join [file dirname $path] $included]
            }
            lappend lines [netlist_text $included $who]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Subcircuits of a netlist text in lower case, as name to ports and the
# word lists of its lines, with comments dropped and continuation lines joined
proc ::spice::subcircuits {text} {
    set joined {}
    foreach line [split [string tolower $text] \n] {
        regsub {(;|\s\$\s).*$} $line {} line
        if {[string index [string trimleft $line] 0] eq "+"} {
            set last [expr {[llength $joined] - 1}]
            lset joined $last "[lindex $joined $last] [string range [string trimleft $line] 1 end]"
        } else {
            lappend joined $line
        }
    }
    set found [dict create]
    set name ""
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        if {[lindex $words 0] eq ".subckt"} {
            set name [lindex $words 1]
            set ports [lmap word [lrange $words 2 end] {if {[string match *=* $word]} continue; set word}]
            dict set found $name [dict create ports $ports lines {}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set name ""
        } elseif {$name ne ""} {
            dict with found $name {
                lappend lines $words
            }
        }
    }
    return $found
}

# Kit devices of a subcircuit as {path nodes model}, flattened through the
# subcircuits it instantiates. A node is named as ngspice names it under
# the instance prefix, unless mapping gives the outer node of a port.
proc ::spice::devices {cells name prefix mapping} {
    set result {}
    foreach words [dict get $cells $name lines] {
        set instance [lindex $words 0]
        set pins [lmap word [lrange $words 1 end] {if {[string match *=* $word]} continue; set word}]
        set type [lindex $pins end]
        set pins [lrange $pins 0 end-1]
        set nodes [lmap pin $pins {
            if {[dict exists $mapping $pin]} {
                dict get $mapping $pin
            } else {
                string cat $prefix . $pin
            }
        }]
        if {[string index $instance 0] eq "x" && [dict exists $cells $type]} {
            set inner [dict create 0 0]
            foreach port [dict get $cells $type ports] node $nodes {
                dict set inner $port $node
            }
            lappend result {*}[devices $cells $type $prefix.$instance $inner]
        } else {
            lappend result [list $prefix.$instance $nodes $type]
        }
    }
    return $result
}

# Rows of a file written by wrdata with wr_singlescale, each without its
# scale column, checked for their count, width and finite numbers
proc ::spice::wrdata_rows {path count width {who spice}} {
    set file [file tail $path]
    set rows {}
    foreach line [split [string trim [read_source $path $who]] \n] {
        set row [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $row] != $width} {
            error "$who: $file has the row '$line', expected $width values"
        }
        foreach value $row {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "$who: $file holds '$value'"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] != $count} {
        error "$who: $file holds [llength $rows] rows, expected $count"
    }
    return $rows
}
