# Parallel devices of an extracted netlist, merged into one instance with m
#
# Magic writes every finger of a drawn device as its own instance, and the
# 120 varactor fingers of the core make a frequency point about 50 times
# slower than the same circuit with m. Instances whose nets, model and
# sizes are the same are exactly parallel, so each such group becomes its
# first instance with m = group size. The copies then share one mismatch
# draw, as in the schematic.
#
# A transistor's fingers differ in drain and source area where a finger
# ends the row or has its drain on the other side. Junction charge and
# current are linear in area and perimeter, so such fingers merge with the
# mean of each, and a finger with drain and source swapped is written the
# other way round with its areas swapped. A transistor with every terminal
# on one net (an end dummy) carries nothing and is left out. Capacitors and
# every other line pass unchanged.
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
set geometry {ad as pd ps}

# name, the line's key and the geometry of one transistor finger, or of
# another device whole (empty geometry)
proc device_key {name body} {
    global geometry
    set words [split [regsub -all {\s+} $body " "] " "]
    if {[lsearch -regexp $words {(^|\s)m=}] >= 0} {
        error "merge_parallel: $name already has m"
    }
    lassign $words drain gate source bulk model
    if {![string match *fet* $model]} {
        return [list $body {}]
    }
    set values [dict create]
    set rest {}
    foreach word [lrange $words 5 end] {
        lassign [split $word =] key value
        if {$key in $geometry} {
            dict set values $key $value
        } else {
            lappend rest $word
        }
    }
    if {[dict size $values] != 4} {
        error "merge_parallel: $name lacks one of $geometry"
    }
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        lassign [list [dict get $values as] [dict get $values ad] [dict get $values ps] [dict get $values pd]] ad as pd ps
        set values [dict create ad $ad as $as pd $pd ps $ps]
    }
    return [list "$drain $gate $source $bulk $model [join $rest]" [lmap key $geometry {dict get $values $key}]]
}

proc flush_groups {} {
    global groups order output geometry
    foreach key $order {
        lassign [dict get $groups $key] name count sums
        set body $key
        if {[llength $sums]} {
            set words [lassign [split $key " "] drain gate source bulk model]
            set sizes [lmap key $geometry sum $sums {format "%s=%.6g" $key [expr {$sum / $count}]}]
            set body "$drain $gate $source $bulk $model [join $sizes] [join $words]"
        }
        lappend output [expr {$count > 1 ? "$name $body m=$count" : "$name $body"}]
    }
    set groups [dict create]
    set order {}
}

foreach line [split $text \n] {
    if {[regexp {^(X\S+)\s+(.*\S)\s*$} $line -> name body]} {
        incr devices
        lassign [device_key $name $body] key sizes
        if {[llength $sizes] && [llength [lsort -unique [lrange [split $key " "] 0 3]]] == 1} {
            continue
        }
        if {[dict exists $groups $key]} {
            lassign [dict get $groups $key] first count sums
            if {[llength $sums]} {
                set sums [lmap sum $sums size $sizes {expr {$sum + $size}}]
            }
            dict set groups $key [list $first [expr {$count + 1}] $sums]
        } else {
            dict set groups $key [list $name 1 $sizes]
            lappend order $key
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
