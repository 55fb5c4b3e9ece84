# Growth rate of an oscillator's envelope from its per-cycle peaks
package require Tcl 8.6
package provide vco_envelope 1.0

namespace eval ::envelope {
    namespace export peaks growth
}

# Largest magnitude of each half cycle, as {time magnitude} pairs. A half
# cycle runs from one zero crossing to the next; the part before the first
# crossing and after the last is dropped, since its peak may be cut off.
proc ::envelope::peaks {samples} {
    if {[llength $samples] < 3} {
        error "envelope: [llength $samples] samples are too few for a waveform"
    }
    set previousTime {}
    foreach sample $samples {
        if {[llength $sample] != 2} {
            error "envelope: sample '$sample' is not a time and a value"
        }
        lassign $sample time value
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "envelope: sample '$sample' is not numeric"
        }
        if {$previousTime ne "" && $time <= $previousTime} {
            error "envelope: time does not rise at $time"
        }
        set previousTime $time
    }

    set peaks {}
    set started 0
    set best {}
    set lastValue {}
    foreach sample $samples {
        lassign $sample time value
        if {$lastValue ne "" && ($lastValue < 0) != ($value < 0)} {
            if {$started && [llength $best]} {
                lappend peaks $best
            }
            set started 1
            set best {}
        }
        set magnitude [expr {abs($value)}]
        if {$started && (![llength $best] || $magnitude > [lindex $best 1])} {
            set best [list $time $magnitude]
        }
        set lastValue $value
    }
    return $peaks
}

# Exponential growth rate in 1/s, a least-squares line through ln(peak)
# against time over the peaks between low and high. Negative for a decay.
proc ::envelope::growth {samples low high} {
    if {![string is double -strict $low] || ![string is double -strict $high] || !($low > 0) || !($high > $low)} {
        error "envelope: window '$low' to '$high' is not two rising positive levels"
    }
    set chosen {}
    foreach peak [peaks $samples] {
        lassign $peak time value
        if {$value >= $low && $value <= $high} {
            lappend chosen [list $time [expr {log($value)}]]
        }
    }
    set count [llength $chosen]
    if {$count < 4} {
        error "envelope: $count half-cycle peaks lie between $low and $high, at least 4 are needed"
    }
    set sumTime 0.0
    set sumLog 0.0
    foreach point $chosen {
        lassign $point time logValue
        set sumTime [expr {$sumTime + $time}]
        set sumLog [expr {$sumLog + $logValue}]
    }
    set meanTime [expr {$sumTime / $count}]
    set meanLog [expr {$sumLog / $count}]
    set numerator 0.0
    set denominator 0.0
    foreach point $chosen {
        lassign $point time logValue
        set numerator [expr {$numerator + ($time - $meanTime) * ($logValue - $meanLog)}]
        set denominator [expr {$denominator + ($time - $meanTime) ** 2}]
    }
    return [list [expr {$numerator / $denominator}] $count]
}

# Time and value columns of an ngspice wrdata file written with one scale
proc ::envelope::read_wrdata {path} {
    if {![file readable $path]} {
        error "envelope: can't read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set samples {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || ![string is double -strict [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != 2} {
            error "envelope: line '$line' of $path is not a time and a value"
        }
        lappend samples $fields
    }
    return $samples
}
