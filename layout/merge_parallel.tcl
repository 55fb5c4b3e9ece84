# Parallel devices of an extracted netlist, merged into one instance with m
#
# Magic writes every finger of a drawn device as its own instance, and the
# 120 varactor fingers of the core make a frequency point about 50 times
# slower than the same circuit with m. Instances whose nets, model and
# sizes are the same are exactly parallel, so each such group becomes its
# first instance with m = group size. The copies then share one mismatch
# draw, as in the schematic. Capacitors and every other line pass unchanged.
#
#   tclsh layout/merge_parallel.tcl EXTRACTED.spice > MERGED.spice

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh merge_parallel.tcl EXTRACTED.spice"
    exit 2
}
set handle [open [lindex $argv 0]]
set text [read $handle]
close $handle
if {[regexp -line {^\+} $text]} {
    puts stderr "merge_parallel: continuation lines are not expected in [lindex $argv 0]"
    exit 1
}

set output {}
set groups [dict create]
set order {}
set devices 0
proc flush_groups {} {
    global groups order output
    foreach body $order {
        lassign [dict get $groups $body] name count
        if {[regexp {(^|\s)m=} $body]} {
            error "merge_parallel: $name already has m"
        }
        lappend output [expr {$count > 1 ? "$name $body m=$count" : "$name $body"}]
    }
    set groups [dict create]
    set order {}
}

foreach line [split $text \n] {
    if {[regexp {^(X\S+)\s+(.*\S)\s*$} $line -> name body]} {
        incr devices
        if {[dict exists $groups $body]} {
            dict set groups $body [list [lindex [dict get $groups $body] 0] [expr {[lindex [dict get $groups $body] 1] + 1}]]
        } else {
            dict set groups $body [list $name 1]
            lappend order $body
        }
        continue
    }
    if {[regexp -nocase {^\.ends} $line]} {
        flush_groups
    }
    lappend output $line
}
if {$devices == 0} {
    puts stderr "merge_parallel: no device instance in [lindex $argv 0]"
    exit 1
}
puts "* parallel devices merged by layout/merge_parallel.tcl"
puts [join $output \n]
