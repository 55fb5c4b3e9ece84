#!/usr/bin/env tclsh
# Unit tests of the envelope growth measurement
package require Tcl 8.6
package require tcltest

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. measure]
package require vco_envelope
tcltest::configure -verbose {pass body error}

set pi [expr {acos(-1)}]

# A tone of 4.87 GHz whose envelope goes as a exp(rate t), sampled every step
proc tone {amplitude rate stop step {phase 0.3}} {
    set samples {}
    set count [expr {int($stop / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        lappend samples [list $time [expr {$amplitude * exp($rate * $time) * sin(2 * $::pi * 4.87e9 * $time + $phase)}]]
    }
    return $samples
}

proc near {expected fraction actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= $fraction * abs($expected)}
}

set passed 0
set failed 0
proc case {name description args} {
    global passed failed
    set passedBefore $::tcltest::numTests(Passed)
    uplevel #0 [list tcltest::test $name $description {*}$args]
    if {$::tcltest::numTests(Passed) > $passedBefore} {
        incr passed
    } else {
        incr failed
    }
}

# known growth, one e-fold in 0.4 ns, from 1 mV over 5 ns at 7 ps
case growth-known "rate of a growing tone within 1%" -body {
    lassign [envelope::growth [tone 1e-3 2.5e9 5e-9 7e-12] 3e-3 0.1] rate count
    list [near 2.5e9 0.01 $rate] [expr {$count >= 12}]
} -result {1 1}

# a rate twice as fast must read twice as fast
case growth-double "rate follows a doubled growth" -body {
    lassign [envelope::growth [tone 1e-3 5e9 5e-9 7e-12] 3e-3 0.1] rate
    near 5e9 0.01 $rate
} -result 1

# a decaying tone reads negative
case growth-decay "decay reads a negative rate" -body {
    lassign [envelope::growth [tone 0.2 -1e9 5e-9 7e-12] 3e-3 0.1] rate
    near -1e9 0.02 $rate
} -result 1

# peaks are per half cycle, not per sample
case peaks-count "one peak a half cycle" -body {
    set peaks [envelope::peaks [tone 0.05 0 5e-9 7e-12]]
    expr {abs([llength $peaks] - 47) <= 1}
} -result 1

# only peaks inside the window count
case growth-window "peaks outside the window are left out" -body {
    lassign [envelope::growth [tone 1e-3 2.5e9 5e-9 7e-12] 3e-3 0.03] rate count
    list [near 2.5e9 0.02 $rate] [expr {$count >= 8 && $count <= 10}]
} -result {1 1}

# a tone that never reaches the window
case growth-too-few "too few peaks fail" -body {
    envelope::growth [tone 1e-4 0 5e-9 7e-12] 3e-3 0.1
} -returnCodes error -match glob -result "*at least 4 are needed"

case garbled-sample "a garbled sample fails" -body {
    envelope::peaks {{0 0.1} {1e-12 abc} {2e-12 0.2}}
} -returnCodes error -match glob -result "*not numeric"

case time-backwards "time that does not rise fails" -body {
    envelope::peaks {{0 -0.1} {2e-12 0.1} {1e-12 0.2} {3e-12 -0.1}}
} -returnCodes error -match glob -result "*does not rise*"

case missing-file "a missing waveform file fails" -body {
    envelope::read_wrdata /nonexistent/startup_kick.dat
} -returnCodes error -match glob -result "*can't read*"

case bad-window "a window upside down fails" -body {
    envelope::growth [tone 1e-3 2.5e9 5e-9 7e-12] 0.1 3e-3
} -returnCodes error -match glob -result "*not two rising*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
