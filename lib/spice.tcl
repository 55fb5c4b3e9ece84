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
