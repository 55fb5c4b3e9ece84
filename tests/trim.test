# Unit tests of the trim procedure
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set auto_path [linsert $auto_path 0 [file join $root trim]]
set loaded [expr {![catch {package require -exact vco_trim 1.0} loadMessage]}]

# Cases that fail today and stay in, by name with the reason
set listedMisses [dict create]

proc case {name description args} {
    if {[dict exists $::listedMisses $name]} {
        puts "listed miss: $name: [dict get $::listedMisses $name]"
        tcltest::testConstraint listedMiss 0
        set args [linsert $args 0 -constraints listedMiss]
    }
    uplevel 1 [list test $name $description {*}$args]
}

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($want - $got) > 1e-9} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch near near

# Tables

proc lineTable {f06 slope {vtunes {0.2 0.6 1.0}}} {
    set table {}
    for {set band 0} {$band < 8} {incr band} {
        foreach vtune $vtunes {
            dict lappend table $band [list $vtune [expr {$f06 - 80e6 * $band + $slope * ($vtune - 0.6)}]]
        }
    }
    return $table
}

proc scaled {table factor} {
    dict map {band points} $table {
        lmap point $points {list [lindex $point 0] [expr {[lindex $point 1] * $factor}]}
    }
}

set rising [lineTable 5.06e9 312.5e6]
set falling [lineTable 5.06e9 -312.5e6]

set above {
    0 {{0.6 5.17e9}}
    1 {{0.6 5.09e9}}
    2 {{0.6 5.01e9}}
    3 {{1.0 5.055e9} {0.2 4.805e9} {0.6 4.93e9}}
    4 {{0.6 4.85e9} {1.0 4.975e9} {0.2 4.725e9}}
    5 {{0.6 4.77e9}}
    6 {{0.6 4.69e9}}
    7 {{0.6 4.61e9}}
}

set below {
    0 {{0.6 5.13e9}}
    1 {{0.6 5.05e9}}
    2 {{0.6 4.97e9}}
    3 {{0.2 4.765e9} {0.6 4.89e9} {1.0 5.015e9}}
    4 {{0.2 4.685e9} {0.6 4.81e9} {1.0 4.935e9}}
    5 {{0.6 4.73e9}}
    6 {{0.6 4.65e9}}
    7 {{0.6 4.57e9}}
}

set tie {
    0 {{0.6 5.15e9}}
    1 {{0.6 5.07e9}}
    2 {{0.6 4.99e9}}
    3 {{0.2 4.785e9} {0.6 4.91e9} {1.0 5.035e9}}
    4 {{0.2 4.705e9} {0.6 4.83e9} {1.0 4.955e9}}
    5 {{0.6 4.75e9}}
    6 {{0.6 4.67e9}}
    7 {{0.6 4.59e9}}
}

set lopsided {
    0 {{0.6 5.13e9}}
    1 {{0.6 5.05e9}}
    2 {{0.6 4.97e9}}
    3 {{0.2 5.08e9} {0.6 4.89e9} {1.0 4.85e9}}
    4 {{0.2 5.00e9} {0.6 4.81e9} {1.0 4.77e9}}
    5 {{0.6 4.73e9}}
    6 {{0.6 4.65e9}}
    7 {{0.6 4.57e9}}
}

set lopsidedFull $lopsided
foreach band {0 1 2 5 6 7} {
    set f06 [lindex [dict get $lopsided $band] 0 1]
    dict set lopsidedFull $band [list [list 0.2 [expr {$f06 + 190e6}]] [list 0.6 $f06] [list 1.0 [expr {$f06 - 40e6}]]]
}

# Mock chips

proc chipFreq {drift current points} {
    lappend ::asked {*}[lmap point $points {list freq $current {*}$point}]
    lmap point $points {
        lassign $point band vtune
        expr {5.148e9 - 80e6 * $band + $drift * (8 - $current) + 312.5e6 * ($vtune - 0.6)}
    }
}

proc chipSwing {base slope band current vtunes} {
    lappend ::asked {*}[lmap vtune $vtunes {list swing $band $current $vtune}]
    lmap vtune $vtunes {expr {$base + 0.05 * $current - $slope * $vtune}}
}

proc flatFreq {current points} {
    lappend ::asked {*}[lmap point $points {list freq $current {*}$point}]
    lmap point $points {
        lassign $point band vtune
        expr {5.06e9 - 80e6 * $band + 312.5e6 * ($vtune - 0.6)}
    }
}

proc weakSwing {band current vtunes} {
    lmap vtune $vtunes {expr {0.1 + 0.02 * $current}}
}

proc askedTwice {} {
    expr {[llength $::asked] - [llength [lsort -unique $::asked]]}
}

proc failingCall {args} {
    error "chip not responding"
}

proc shortFreq {current points} {
    lrange [flatFreq $current $points] 1 end
}

proc garbledFreq {current points} {
    lreplace [flatFreq $current $points] 2 2 abc
}

proc shortSwing {band current vtunes} {
    list 0.7
}

proc negativeSwing {band current vtunes} {
    lmap vtune $vtunes {expr {-0.2}}
}

proc bentFreq {current points} {
    lmap point $points {
        lassign $point band vtune
        expr {5.06e9 - 80e6 * $band + 312.5e6 * abs($vtune - 0.6)}
    }
}

# Package

case trim-load-1 {package loads} -body {
    list $loaded [package present vco_trim]
} -result {1 1.0}

case trim-setting-1 {constants} -body {
    lmap name {target window_low window_high centre tune_low tune_high swing band_min band_max code_min code_max start_code} {
        ::trim::setting $name
    }
} -match near -result {4.87e9 4.84e9 4.90e9 0.6 0.2 1.0 0.6 0 7 0 15 8}

case trim-setting-2 {unknown constant} -body {
    ::trim::setting gain
} -returnCodes error -match glob -result {*no setting 'gain'*}

# Interpolation

case trim-tune-1 {rising line, points in any order} -body {
    list [::trim::tune_for $above 3 4.87e9] [::trim::tune_for $above 4 4.87e9] [::trim::tune_for $rising 2 4.90e9]
} -match near -result {0.408 0.664 0.6}

case trim-tune-2 {falling line} -body {
    list [::trim::tune_for $falling 2 4.87e9] [::trim::tune_for $falling 3 4.87e9]
} -match near -result {0.696 0.44}

case trim-tune-3 {piecewise on a lopsided band} -body {
    list [::trim::tune_for $lopsided 3 4.87e9] [::trim::tune_for $lopsided 4 4.87e9]
} -match near -result {0.8 0.47368421052631576}

case trim-tune-4 {end segments extended beyond the range} -body {
    list [::trim::tune_for $lopsided 3 5.2e9] [::trim::tune_for $lopsided 3 4.80e9]
} -match near -result {-0.05263157894736842 1.5}

case trim-tune-5 {single point band} -body {
    ::trim::tune_for $above 5 4.87e9
} -returnCodes error -match glob -result {*band 5 has only one tune point*}

# Bracketing bands

case trim-bracket-1 {full table} -body {
    list [::trim::bracket $rising] [::trim::bracket $falling]
} -result {{2 3} {2 3}}

case trim-bracket-2 {partial tables} -body {
    list [::trim::bracket $above] [::trim::bracket $below] [::trim::bracket $lopsided]
} -result {{3 4} {3 4} {3 4}}

case trim-bracket-3 {every band on one side} -body {
    list [::trim::bracket [lineTable 5.56e9 312.5e6 0.6]] [::trim::bracket [lineTable 4.80e9 312.5e6 0.6]]
} -result {{6 7} {0 1}}

# Band choice

case trim-band-1 {full table, rising tuning} -body {
    ::trim::pick_band $rising
} -result 2

case trim-band-2 {full table, falling tuning} -body {
    ::trim::pick_band $falling
} -result 2

case trim-band-3 {nearer band above 0.6 V} -body {
    ::trim::pick_band $above
} -result 4

case trim-band-4 {nearer band below 0.6 V} -body {
    ::trim::pick_band $below
} -result 3

case trim-band-5 {tie gives the lower code} -body {
    ::trim::pick_band $tie
} -result 3

case trim-band-6 {lopsided tuning} -body {
    ::trim::pick_band $lopsided
} -result 4

case trim-band-7 {nearer band above and below 0.6 V, full tables} -body {
    list [::trim::pick_band [lineTable 5.17e9 312.5e6]] [::trim::pick_band [lineTable 5.13e9 312.5e6]]
} -result {4 3}

case trim-band-8 {tie on full tables of both slopes} -body {
    list [::trim::pick_band [lineTable 5.15e9 312.5e6]] [::trim::pick_band [lineTable 5.15e9 -312.5e6]]
} -result {3 3}

case trim-band-9 {lopsided tuning, full table} -body {
    ::trim::pick_band $lopsidedFull
} -result 4

case trim-band-10 {more points a band} -body {
    ::trim::pick_band [lineTable 5.17e9 312.5e6 {1.0 0.4 0.6 0.2 0.8}]
} -result 4

# Window

case trim-window-1 {rising tuning} -body {
    ::trim::window $rising 2
} -match near -result {0.408 0.6}

case trim-window-2 {falling tuning} -body {
    ::trim::window $falling 2
} -match near -result {0.792 0.6}

case trim-window-3 {lopsided band} -body {
    ::trim::window $lopsided 4
} -match near -result {0.5368421052631579 0.4105263157894737}

case trim-window-4 {window beyond the measured range} -body {
    ::trim::window $lopsided 3
} -returnCodes error -match glob -result {*band 3 does not reach 4.84 GHz inside its measured tune range*}

# Current choice

case trim-current-1 {full table, the lower swing counts} -body {
    ::trim::pick_current {
        0 {0.15 0.05} 1 {0.20 0.11} 2 {0.25 0.17} 3 {0.30 0.23}
        4 {0.35 0.29} 5 {0.40 0.35} 6 {0.45 0.41} 7 {0.50 0.47}
        8 {0.55 0.53} 9 {0.61 0.59} 10 {0.65 0.65} 11 {0.70 0.71}
        12 {0.75 0.77} 13 {0.80 0.83} 14 {0.85 0.89} 15 {0.90 0.95}
    }
} -result 10

case trim-current-2 {bisection table} -body {
    ::trim::pick_current {7 {0.66 0.63} 3 {0.40 0.37} 5 {0.59 0.63} 6 {0.61 0.64}}
} -result 6

case trim-current-3 {code 0 needs no code below} -body {
    ::trim::pick_current {7 {0.9 0.85} 3 {0.75 0.7} 1 {0.66 0.64} 0 {0.62 0.61}}
} -result 0

case trim-current-4 {code below missing} -body {
    ::trim::pick_current {7 {0.66 0.63} 3 {0.40 0.37}}
} -returnCodes error -match glob -result {*code 7 reaches 0.6 V but code 6 is missing*}

# Search on a mock chip

case trim-search-1 {band moves after the current trim} -setup {
    set asked {}
} -body {
    set result [::trim::search {chipFreq 3e6} {chipSwing 0.69 0.35}]
    list {*}[dict values [dict remove $result steps]] [llength [dict get $result steps]]
} -match near -result {4 4 0.5904 0.7824 36 10 4}

case trim-search-keys {keys of the result} -setup {
    set asked {}
} -body {
    dict keys [::trim::search {chipFreq 3e6} {chipSwing 0.69 0.35}]
} -result {band current vlow vhigh points calls steps}

case trim-search-2 {sequence of steps} -setup {
    set asked {}
} -body {
    set steps [dict get [::trim::search {chipFreq 3e6} {chipSwing 0.69 0.35}] steps]
    list [string match "band at current 8:*band 3 locks at 0.478 V*" [lindex $steps 0]] \
        [string match "current on band 3,*codes 7 pass, 3 pass, 1 fail, 2 fail, code 3*" [lindex $steps 1]] \
        [string match "band at current 3:*band 4 locks at 0.686 V*" [lindex $steps 2]] \
        [string match "current on band 4,*codes 3 fail, 4 pass, code 4*" [lindex $steps 3]]
} -result {1 1 1 1}

case trim-search-3 {no point asked twice} -setup {
    set asked {}
} -body {
    ::trim::search {chipFreq 3e6} {chipSwing 0.69 0.35}
    list [llength $asked] [askedTwice] [llength [lsearch -all -index 0 $asked freq]]
} -result {36 0 24}

case trim-search-4 {current stays at the start code} -setup {
    set asked {}
} -body {
    set result [::trim::search flatFreq {chipSwing 0.21 0}]
    list {*}[dict values [dict remove $result steps]] [askedTwice]
} -match near -result {2 8 0.408 0.6 20 6 0}

case trim-search-4b {band step at the start code again asks nothing} -setup {
    set asked {}
} -body {
    lrange [dict get [::trim::search flatFreq {chipSwing 0.21 0}] steps] end-1 end
} -match glob -result {{band at current 8:*, 0 points} {band 2 holds at current 8, current kept}}

case trim-search-5 {current moves and the band holds} -setup {
    set asked {}
} -body {
    set result [::trim::search flatFreq {chipSwing 0.46 0}]
    list {*}[dict values [dict remove $result steps]] [askedTwice]
} -match near -result {2 3 0.408 0.6 32 8 0}

case trim-search-6 {no current code reaches the swing} -body {
    ::trim::search flatFreq weakSwing
} -returnCodes error -match glob -result {*no current code reaches 0.6 V*}

# Bad tables

case trim-error-1 {table is not a dict} -body {
    ::trim::pick_band {0 1 2}
} -returnCodes error -match glob -result {*table is not a dict of band codes*}

case trim-error-2 {band missing} -body {
    ::trim::pick_band [dict remove $above 5]
} -returnCodes error -match glob -result {*band 5 is missing*}

case trim-error-3 {band code out of range} -body {
    ::trim::pick_band [dict replace $above 8 {{0.6 4.5e9}}]
} -returnCodes error -match glob -result {*band '8' is not a band code 0 to 7*}

case trim-error-4 {band without its 0.6 V point} -body {
    ::trim::pick_band [dict replace $above 5 {{0.4 4.80e9}}]
} -returnCodes error -match glob -result {*band 5 has no point at 0.6 V*}

case trim-error-5 {bracketing band with one tune point} -body {
    ::trim::pick_band [dict replace $above 3 {{0.6 4.93e9}}]
} -returnCodes error -match glob -result {*band 3 brackets 4.87 GHz at 0.6 V but has only 1 tune point*}

case trim-error-6 {point that is not a pair} -body {
    ::trim::pick_band [dict replace $above 4 {{0.2 4.725e9} {0.6 4.85e9 27} {1.0 4.975e9}}]
} -returnCodes error -match glob -result {*band 4 has point '0.6 4.85e9 27', not a pair*}

case trim-error-7 {frequency not a number} -body {
    ::trim::pick_band [dict replace $above 4 {{0.2 4.725e9} {0.6 4.85GHz} {1.0 4.975e9}}]
} -returnCodes error -match glob -result {*band 4 at 0.6 V frequency '4.85GHz' is not a number*}

case trim-error-8 {zero frequency} -body {
    ::trim::pick_band [dict replace $above 6 {{0.6 0}}]
} -returnCodes error -match glob -result {*band 6 at 0.6 V frequency 0 Hz is not positive*}

case trim-error-9 {negative frequency} -body {
    ::trim::pick_band [dict replace $above 4 {{0.2 4.725e9} {0.6 -4.85e9} {1.0 4.975e9}}]
} -returnCodes error -match glob -result {*band 4 at 0.6 V frequency -4.85e9 Hz is not positive*}

case trim-error-10 {frequency not finite} -body {
    list [catch {::trim::pick_band [dict replace $above 7 {{0.6 Inf}}]} message] $message \
        [catch {::trim::pick_band [dict replace $above 7 {{0.6 NaN}}]} message] $message
} -match glob -result {1 {*band 7 at 0.6 V frequency 'Inf' is not finite} 1 {*band 7 at 0.6 V frequency 'NaN' is not finite}}

case trim-error-11 {tune voltage above 1.8 V} -body {
    ::trim::pick_band [dict replace $above 4 {{0.2 4.725e9} {0.6 4.85e9} {2.5 5.5e9}}]
} -returnCodes error -match glob -result {*band 4 tune voltage 2.5 V is outside 0 to 1.8 V*}

case trim-error-12 {negative tune voltage} -body {
    ::trim::pick_band [dict replace $above 3 {{-0.2 4.805e9} {0.6 4.93e9} {1.0 5.055e9}}]
} -returnCodes error -match glob -result {*band 3 tune voltage -0.2 V is outside 0 to 1.8 V*}

case trim-error-13 {tune voltage not a number} -body {
    ::trim::pick_band [dict replace $above 3 {{low 4.805e9} {0.6 4.93e9} {1.0 5.055e9}}]
} -returnCodes error -match glob -result {*band 3 tune voltage 'low' is not a number*}

case trim-error-14 {duplicated tune point} -body {
    ::trim::pick_band [dict replace $above 4 {{0.2 4.725e9} {0.6 4.85e9} {1.0 4.975e9} {0.6 4.85e9}}]
} -returnCodes error -match glob -result {*band 4 has tune point 0.6 V twice*}

case trim-error-15 {frequency turning back within a band} -body {
    ::trim::pick_band [dict replace $above 4 {{0.2 4.725e9} {0.6 4.85e9} {1.0 4.80e9}}]
} -returnCodes error -match glob -result {*band 4 frequency is not strictly monotonic in tune voltage between 0.6 and 1.0 V*}

case trim-error-16 {flat frequency within a band} -body {
    ::trim::pick_band [dict replace $above 3 {{0.2 4.93e9} {0.6 4.93e9} {1.0 5.055e9}}]
} -returnCodes error -match glob -result {*band 3 frequency is not strictly monotonic in tune voltage between 0.2 and 0.6 V*}

case trim-error-17 {tuning slope of the other sign on one band} -body {
    ::trim::pick_band [dict replace $above 4 {{0.2 4.975e9} {0.6 4.85e9} {1.0 4.725e9}}]
} -returnCodes error -match glob -result {*band 4 falls with tune voltage while band 3 rises*}

case trim-error-18 {0.6 V frequency not falling with band code} -body {
    ::trim::pick_band [dict replace $above 5 {{0.6 4.86e9}}]
} -returnCodes error -match glob -result {*band 5 runs at 4.86 GHz at 0.6 V, not below band 4 at 4.85 GHz*}

case trim-error-19 {bracket checks the 0.6 V points} -body {
    ::trim::bracket [dict replace $below 2 {{0.2 4.9e9}}]
} -returnCodes error -match glob -result {*band 2 has no point at 0.6 V*}

case trim-error-20 {window of a band code out of range} -body {
    ::trim::window $rising 9
} -returnCodes error -match glob -result {*band '9' is not a band code 0 to 7*}

# Bad swing tables

case trim-error-21 {swing not a number} -body {
    ::trim::pick_current {7 {0.66 0.63} 6 {0.61 high}}
} -returnCodes error -match glob -result {*current code 6 swing 'high' is not a number*}

case trim-error-22 {negative swing} -body {
    ::trim::pick_current {7 {0.66 0.63} 6 {-0.61 0.64}}
} -returnCodes error -match glob -result {*current code 6 swing -0.61 V is negative*}

case trim-error-23 {swing not finite} -body {
    ::trim::pick_current {7 {0.66 Inf} 6 {0.61 0.64}}
} -returnCodes error -match glob -result {*current code 7 swing 'Inf' is not finite*}

case trim-error-24 {one swing for a code} -body {
    ::trim::pick_current {7 {0.66 0.63} 6 0.61}
} -returnCodes error -match glob -result {*current code 6 needs two swings (at 4.84 GHz and 4.9 GHz)*}

case trim-error-25 {current code out of range} -body {
    ::trim::pick_current {16 {0.66 0.63} 15 {0.61 0.64}}
} -returnCodes error -match glob -result {*current code '16' is not a code 0 to 15*}

case trim-error-26 {swing falling with current code} -body {
    ::trim::pick_current {7 {0.58 0.55} 3 {0.62 0.65} 5 {0.55 0.58} 4 {0.57 0.59}}
} -returnCodes error -match glob -result {*swing is not monotonic in current code: code 3 reaches 0.6 V and code 4 above it gives 0.57 V*}

case trim-error-27 {no current code reaches 0.6 V} -body {
    ::trim::pick_current {7 {0.38 0.35} 11 {0.45 0.42} 13 {0.50 0.47} 14 {0.52 0.50} 15 {0.55 0.53}}
} -returnCodes error -match glob -result {*no current code reaches 0.6 V (code 15 gives 0.53 V)*}

case trim-error-28 {no measured code reaches 0.6 V and code 15 missing} -body {
    ::trim::pick_current {7 {0.38 0.35} 11 {0.45 0.42}}
} -returnCodes error -match glob -result {*no measured current code reaches 0.6 V and code 15 is missing*}

# Bad callbacks

case trim-error-29 {frequency callback short of values} -body {
    ::trim::search shortFreq {chipSwing 0.21 0}
} -returnCodes error -match glob -result {*frequency callback returned 7 values for 8 points at current code 8*}

case trim-error-30 {frequency callback raises} -body {
    ::trim::search failingCall {chipSwing 0.21 0}
} -returnCodes error -match glob -result {*frequency callback failed at current code 8: chip not responding*}

case trim-error-31 {frequency callback garbled} -body {
    ::trim::search garbledFreq {chipSwing 0.21 0}
} -returnCodes error -match glob -result {*callback at current code 8, band 2, 0.6 V, frequency 'abc' is not a number*}

case trim-error-32 {swing callback short of values} -body {
    ::trim::search flatFreq shortSwing
} -returnCodes error -match glob -result {*swing callback returned 1 values for 2 points at band 2, current code 7*}

case trim-error-33 {swing callback raises} -body {
    ::trim::search flatFreq failingCall
} -returnCodes error -match glob -result {*swing callback failed at band 2, current code 7: chip not responding*}

case trim-error-34 {swing callback negative} -body {
    ::trim::search flatFreq negativeSwing
} -returnCodes error -match glob -result {*callback at band 2, current code 7, 0.408* V, swing -0.2 V is negative*}

case trim-error-35 {chip that is not monotonic in tune voltage} -body {
    ::trim::search bentFreq {chipSwing 0.21 0}
} -returnCodes error -match glob -result {*band 2 frequency is not strictly monotonic in tune voltage*}

# Wrong scale or sign

case trim-scale-1 {table in MHz} -body {
    ::trim::pick_band [scaled $rising 1e-6]
} -returnCodes error -match glob -result {*no band reaches 4.87 GHz inside its measured tune range*}

case trim-scale-2 {table at half the frequency} -body {
    ::trim::pick_band [scaled $rising 0.5]
} -returnCodes error -match glob -result {*no band reaches 4.87 GHz inside its measured tune range*}

case trim-scale-3 {table at twice the frequency} -body {
    ::trim::pick_band [scaled $rising 2]
} -returnCodes error -match glob -result {*no band reaches 4.87 GHz inside its measured tune range*}

case trim-scale-4 {negative frequencies} -body {
    ::trim::pick_band [scaled $rising -1]
} -returnCodes error -match glob -result {*band 0 at 0.2 V frequency -4935000000.0 Hz is not positive*}

case trim-scale-5 {mock chip in MHz} -body {
    ::trim::search {scaledFreq 1e-6} {chipSwing 0.69 0.35}
} -setup {
    proc scaledFreq {factor current points} {
        lmap value [chipFreq 3e6 $current $points] {expr {$value * $factor}}
    }
} -returnCodes error -match glob -result {*no band reaches 4.87 GHz*}

# Summary

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
if {!$loaded} {
    puts "package vco_trim did not load: $loadMessage"
}
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
