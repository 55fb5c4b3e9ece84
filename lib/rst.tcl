# reStructuredText tables and run folders for the generated documents
package require Tcl 8.6
package provide vco_rst 1.0

namespace eval ::rst {}

proc ::rst::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# What a run folder of the Makefile holds: status, time and sim.log, each
# empty where the file is missing. Seconds are the last line of time (wall,
# user and system).
proc ::rst::run_folder {folder} {
    set run [dict create status "" seconds "" log ""]
    if {[file exists [file join $folder status]]} {
        dict set run status [string trim [read_file [file join $folder status]]]
    }
    if {[file exists [file join $folder time]]} {
        dict set run seconds [lindex [split [string trim [read_file [file join $folder time]]] \n] end]
    }
    if {[file exists [file join $folder sim.log]]} {
        dict set run log [read_file [file join $folder sim.log]]
    }
    return $run
}

# Wall and CPU seconds as table cells, and the CPU seconds to add up
proc ::rst::times {seconds} {
    if {[llength $seconds] != 3} {
        return {? ? 0}
    }
    lassign $seconds wall user system
    set cpu [expr {$user + $system}]
    return [list [format %.0f $wall] [format %.0f $cpu] $cpu]
}

# 'name = value' lines of a bench log as a name value list, in order
proc ::rst::figures {path {value {\S+}}} {
    set figures {}
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase "^\\s*(\\w+)\\s*=\\s*($value)\\s*\$" $line -> name found]} {
            lappend figures $name $found
        }
    }
    return $figures
}

proc ::rst::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} result] && $result}]
}

# A figure in a table cell. NaN and infinity are printed as the bench
# spelled them, so that a failed figure stays visible in the document.
proc ::rst::number {value {form %.5g}} {
    if {[finite $value]} {
        return [format $form $value]
    }
    if {[regexp -nocase {^[-+]?(nan|inf|infinity)$} $value]} {
        return $value
    }
    error "rst: '$value' is not a number"
}

proc ::rst::heading {title mark} {
    return "$title\n[string repeat $mark [string length $title]]\n\n"
}

# Words filled to lines of at most width characters
proc ::rst::paragraph {words {width 72}} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $words] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return "[join $lines \n]\n\n"
}

# Widest cell of every column, header included
proc ::rst::widths {header rows} {
    set widths [lmap cell $header {string length $cell}]
    set index 0
    foreach row $rows {
        incr index
        if {[llength $row] != [llength $header]} {
            error "rst: row $index has [llength $row] cells, the header [llength $header]"
        }
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    return $widths
}

# Simple table, the header ruled off from the rows
proc ::rst::table {header rows} {
    set widths [widths $header $rows]
    set border [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $border]
    foreach row [linsert $rows 0 $header] {
        lappend lines [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]]
        if {[llength $lines] == 2} {
            lappend lines $border
        }
    }
    lappend lines $border
    return "[join $lines \n]\n\n"
}

# The same table as a list-table, for cells too long for a simple one. The
# relative widths follow the widest cell of each column.
proc ::rst::list_table {header rows} {
    set widths [widths $header $rows]
    set lines [list ".. list-table::" "   :header-rows: 1" \
        "   :widths: [join [lmap width $widths {expr {max($width, 1)}}]]" ""]
    foreach row [linsert $rows 0 $header] {
        set mark "   * -"
        foreach cell $row {
            lappend lines [string trimright "$mark $cell"]
            set mark "     -"
        }
    }
    return "[join $lines \n]\n\n"
}

# Failed runs as a list of name and problems, or the sentence for none
proc ::rst::failures {failures none} {
    if {![llength $failures]} {
        return "$none\n\n"
    }
    set text ""
    foreach failure $failures {
        lassign $failure name problems
        append text "- $name: [join $problems {; }]\n"
    }
    return "$text\n"
}

# Trailing blank lines trimmed to a single newline
proc ::rst::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle [string trimright $text]\n
    close $handle
}
