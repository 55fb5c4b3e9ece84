# Unit tests of the trim procedure
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set auto_path [linsert $auto_path 0 [file join $root trim]]
set loaded [expr {![catch {package require -exact vco_trim 1.0} loadMessage]}]

# The mock chips below step 80 MHz a band from near 5.13 GHz, so the search
# predicts from that nominal instead of the product's own. Their current
# steps start at code 1, as the product's did before it started at the
# DAC's floor (trim-search-floor).
set productSettings {}
if {$loaded} {
    set productSettings $::trim::settings
    dict set ::trim::settings nominal_band0 5.17e9
    dict set ::trim::settings nominal_band_step 85e6
    dict set ::trim::settings nominal_current 1
}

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

# Frequency and swing of the chip's signs and size: band code up lowers
# the frequency, current code up raises it and the swing, and tune voltage
# up lowers both
proc chip {f0 codeStep swingBase current points} {
    lappend ::asked {*}[lmap point $points {list $current {*}$point}]
    lmap point $points {
        lassign $point band vtune
        list [expr {$f0 - 80e6 * $band + $codeStep * ($current - 8) - 312.5e6 * ($vtune - 0.6)}] \
            [expr {$swingBase + 0.05 * $current - 0.35 * ($vtune - 0.6)}]
    }
}

# Typical chip: band 3 locks at 0.66 V at code 8, and code 0 reaches 0.6 V
set typical {chip 5.12875e9 7e6 0.62}

proc askedTwice {} {
    expr {[llength $::asked] - [llength [lsort -unique $::asked]]}
}

proc weakChip {current points} {
    lmap pair [chip 5.12875e9 7e6 0.62 $current $points] {
        list [lindex $pair 0] [expr {0.1 + 0.02 * $current}]
    }
}

proc failingCall {args} {
    error "chip not responding"
}

proc shortChip {current points} {
    lrange [chip 5.12875e9 7e6 0.62 $current $points] 1 end
}

proc alteredChip {index value current points} {
    set pairs [chip 5.12875e9 7e6 0.62 $current $points]
    lset pairs 0 $index $value
    return $pairs
}

proc singleChip {current points} {
    lmap pair [chip 5.12875e9 7e6 0.62 $current $points] {lindex $pair 0}
}

proc unlistedChip {current points} {
    return "\{4.9e9"
}

proc bentChip {current points} {
    lmap point $points {
        lassign $point band vtune
        list [expr {5.06e9 - 80e6 * $band + 312.5e6 * abs($vtune - 0.6)}] 0.7
    }
}

proc risingBandChip {current points} {
    lmap point $points {
        lassign $point band vtune
        list [expr {4.6e9 + 80e6 * $band - 312.5e6 * ($vtune - 0.6)}] 0.7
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

case trim-setting-3 {nominal chip and search settings of the product} -body {
    lmap name {nominal_band0 nominal_band_step nominal_code_step nominal_current tune_resolution window_move} {
        dict get $productSettings $name
    }
} -match near -result {4.94e9 50e6 7e6 0 1e-4 0.02}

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

case trim-search-1 {typical chip} -setup {
    set asked {}
} -body {
    set result [::trim::search $typical]
    list {*}[dict values [dict remove $result steps measured]] [llength [dict get $result steps]]
} -match near -result {3 0 0.5768 0.3848 11 5 4}

case trim-search-keys {keys of the result} -setup {
    set asked {}
} -body {
    dict keys [::trim::search $typical]
} -result {band current vlow vhigh points calls steps measured}

case trim-search-2 {sequence of steps} -setup {
    set asked {}
} -body {
    set steps [dict get [::trim::search $typical] steps]
    list [string match "band at current 8: predicted bands 3 4, bracketing bands 3 4 *band 3 locks at 0.660 V (band 4 at 0.404 V)*, 6 points" [lindex $steps 0]] \
        [string match "current on band 3: codes 1 at 0.599 to 0.407 V pass, 0 at 0.577 to 0.385 V pass, code 0 *, 4 points" [lindex $steps 1]] \
        [string match "band at current 0: band 3 moved -56.0 MHz, band 3 locks at 0.481 V (band 2 at 0.737 V), band 3 holds, 1 point" [lindex $steps 2]] \
        [string match "window of band 3: 0.577 to 0.385 V, code 0 kept *, 0 points" [lindex $steps 3]]
} -result {1 1 1 1}

case trim-search-3 {no point asked twice, about 12 points} -setup {
    set asked {}
} -body {
    set result [::trim::search $typical]
    list [llength $asked] [askedTwice] [dict get $result points] \
        [expr {[lmap entry [dict get $result measured] {lrange $entry 0 2}] eq $asked}]
} -result {11 0 11 1}

case trim-search-measured {measured points hold what the chip gave} -setup {
    set asked {}
} -body {
    set wrong 0
    foreach entry [dict get [::trim::search $typical] measured] {
        lassign $entry current band vtune freq swing
        set want [lindex [chip 5.12875e9 7e6 0.62 $current [list [list $band $vtune]]] 0]
        if {abs($freq - [lindex $want 0]) > 1 || abs($swing - [lindex $want 1]) > 1e-12} {
            incr wrong
        }
    }
    set wrong
} -result 0

case trim-search-4 {current stays at the start code} -setup {
    set asked {}
} -body {
    set result [::trim::search {chip 5.12875e9 7e6 0.27}]
    list {*}[dict values [dict remove $result steps measured]] [askedTwice]
} -match near -result {3 8 0.756 0.564 18 8 0}

case trim-search-4b {band step at the start code again asks nothing} -setup {
    set asked {}
} -body {
    lrange [dict get [::trim::search {chip 5.12875e9 7e6 0.27}] steps] end-1 end
} -match glob -result {{band at current 8: band 3 moved +0.0 MHz, band 3 holds, 0 points} {window of band 3: 0.756 to 0.564 V, code 8 kept *, 0 points}}

case trim-search-floor {the product's current step starts at the floor: the typical chip passes code 0 at once, in 2 points fewer} -setup {
    dict set ::trim::settings nominal_current [dict get $productSettings nominal_current]
} -cleanup {
    dict set ::trim::settings nominal_current 1
} -body {
    set result [::trim::search $typical]
    list {*}[dict values [dict remove $result steps measured]] \
        [string match "current on band 3: codes 0 at 0.577 to 0.385 V pass, code 0 *, 2 points" [lindex [dict get $result steps] 1]]
} -match near -result {3 0 0.5768 0.3848 9 4 1}

case trim-search-5 {current moves up and the band holds} -setup {
    set asked {}
} -body {
    set result [::trim::search {chip 5.12875e9 7e6 0.2}]
    list {*}[dict values [dict remove $result steps measured]] [askedTwice] \
        [string match "*band 3 moved +14.0 MHz, band 3 locks at 0.705 V (band 4 at 0.449 V), band 3 holds*" [lindex [dict get $result steps] 2]]
} -match near -result {3 10 0.8008 0.6088 17 8 0 1}

case trim-search-6 {no current code reaches the swing} -setup {
    set asked {}
} -body {
    ::trim::search weakChip
} -returnCodes error -match glob -result {*no current code reaches 0.6 V (code 15 gives 0.4 V)*}

case trim-search-7 {predicted pair too low in band code, walk up} -setup {
    set asked {}
} -body {
    set result [::trim::search {chip 5.40e9 7e6 0.62}]
    list [dict get $result band] [dict get $result current] [askedTwice] \
        [lsort -unique [lmap point $asked {expr {[lindex $point 0] == 8 && [lindex $point 2] == 0.6 ? [lindex $point 1] : [continue]}}]] \
        [string match "band at current 8: predicted bands 3 4, bracketing bands 6 7 *, 9 points" [lindex [dict get $result steps] 0]]
} -result {6 1 0 {3 4 5 6 7} 1}

case trim-search-8 {predicted pair too high in band code, walk down} -setup {
    set asked {}
} -body {
    set result [::trim::search {chip 4.90e9 7e6 0.62}]
    list [dict get $result band] [dict get $result current] \
        [string match "band at current 8: predicted bands 3 4, bracketing bands 0 1 *band 0 locks at 0.696 V*" [lindex [dict get $result steps] 0]]
} -result {0 0 1}

case trim-search-9 {band 0 below the target and band 7 above it end at the end pairs} -setup {
    set asked {}
} -body {
    set low [::trim::search {chip 4.85e9 7e6 0.62}]
    set high [::trim::search {chip 5.47e9 7e6 0.62}]
    list [dict get $low band] [string match "*bracketing bands 0 1 *" [lindex [dict get $low steps] 0]] \
        [string match "band at current 0: band 0 moved -56.0 MHz, band 0 holds, 0 points" [lindex [dict get $low steps] 2]] \
        [dict get $high band] [string match "*bracketing bands 6 7 *" [lindex [dict get $high steps] 0]]
} -result {0 1 1 7 1}

case trim-search-10 {code shift moves the choice across a tie} -setup {
    set asked {}
} -body {
    set result [::trim::search {chip 5.150625e9 7e6 0.62}]
    set steps [dict get $result steps]
    list {*}[dict values [dict remove $result steps measured]] [askedTwice] \
        [string match "*band 4 locks at 0.474 V (band 3 at 0.730 V)*" [lindex $steps 0]] \
        [string match "band at current 0: band 4 moved -56.0 MHz, band 3 locks at 0.551 V (band 4 at 0.295 V), band 3 replaces band 4, 3 points" [lindex $steps 2]] \
        [string match "current on band 3: *" [lindex $steps 3]]
} -match near -result {3 0 0.6468 0.4548 15 7 0 1 1 1}

case trim-search-11 {moved window fails a code that passed, so the code above is taken} -setup {
    set asked {}
} -body {
    set result [::trim::search {chip 5.12875e9 3e6 0.57}]
    list {*}[dict values [dict remove $result steps measured]] [askedTwice] \
        [string match "current on band 3: codes 1 at 0.599 to 0.407 V pass, 0 at * fail, code 1 *" [lindex [dict get $result steps] 1]] \
        [string match "window of band 3: 0.698 to 0.506 V, code 1 retaken at 0.689 to 0.497 V, code 1 fails *, code 2 retaken at 0.698 to 0.506 V, code 2 kept *, 4 points" [lindex [dict get $result steps] end]]
} -match near -result {3 2 0.6984 0.5064 15 7 0 1 1}

case trim-search-12 {band that loses the window at the trimmed code} -setup {
    set asked {}
} -body {
    list [catch {::trim::search {chip 4.80e9 7e6 0.62}} message] $message \
        [expr {[list 0 0 0.2] in [lmap point $asked {lrange $point 0 2}]}] [askedTwice]
} -match glob -result {1 {*band 0 does not reach 4.9 GHz inside its tune range at current code 0 (0.1008 V by extrapolation)} 1 0}

case trim-search-14 {code shift of two band steps walks two bands} -setup {
    set asked {}
} -body {
    set result [::trim::search {chip 5.12875e9 -20e6 0.62}]
    set steps [dict get $result steps]
    list [dict get $result band] [dict get $result current] [askedTwice] \
        [string match "band at current *: band 3 moved +*, band 5 locks at * (band 4 at *), band 5 replaces band 3, * points" [lindex $steps 2]]
} -result {5 1 0 1}

# A fast chip: 45 MHz bands, tuning steep below 0.6 V and shallow above it,
# and the frequency 14 MHz higher a code down
proc lopsidedChip {f0 current points} {
    lappend ::asked {*}[lmap point $points {list $current {*}$point}]
    lmap point $points {
        lassign $point band vtune
        set offset [expr {$vtune - 0.6}]
        set tune [expr {$offset < 0 ? 290e6 * $offset : 122e6 * $offset}]
        list [expr {$f0 - 45e6 * $band - 14e6 * ($current - 8) - $tune}] [expr {0.9 + 0.05 * $current - 0.35 * $offset}]
    }
}

case trim-search-15 {walk judged by lock voltage where the tuning is lopsided} -setup {
    set asked {}
} -body {
    set result [::trim::search {lopsidedChip 5.06e9}]
    list [dict get $result band] [dict get $result current] [askedTwice] \
        [string match "band at current 0: band 4 moved +112.0 MHz, band 7 locks at 0.555 V (band 6 at 0.862 V), band 7 replaces band 4, 5 points" [lindex [dict get $result steps] 2]]
} -result {7 0 0 1}

# The same fast chip whose tuning above 0.6 V flattens as the current code
# falls, so the shape borrowed from code 8 puts a band's lock too near 0.6 V
proc shallowChip {f0 current points} {
    lappend ::asked {*}[lmap point $points {list $current {*}$point}]
    lmap point $points {
        lassign $point band vtune
        set offset [expr {$vtune - 0.6}]
        set above [expr {122e6 + 7.6e6 * $current}]
        set tune [expr {$offset < 0 ? 290e6 * $offset : $above * $offset}]
        list [expr {$f0 - 45e6 * $band - 14e6 * ($current - 8) - $tune}] [expr {0.9 + 0.05 * $current - 0.35 * $offset}]
    }
}

case trim-search-16 {chosen band still locks short once its own ends are measured} -setup {
    set asked {}
} -body {
    set result [::trim::search {shallowChip 5.05e9}]
    list [dict get $result band] [dict get $result current] [askedTwice] \
        [string match "band at current 0: band 4 moved +136.3 MHz, band 7 locks at 0.521 V (band 6 at 0.780 V), band 7 replaces band 4, 7 points" [lindex [dict get $result steps] 2]]
} -result {7 0 0 1}

case trim-search-13 {window check bounded by a count} -setup {
    set asked {}
    set saved $::trim::settings
    dict set ::trim::settings rounds 2
} -body {
    ::trim::search {chip 5.12875e9 3e6 0.57}
} -cleanup {
    set ::trim::settings $saved
} -returnCodes error -match glob -result {*the window of band 3 did not settle in 2 rounds*}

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

case trim-error-29 {callback short of values} -body {
    ::trim::search shortChip
} -returnCodes error -match glob -result {*measure callback returned 1 values for 2 points at current code 8*}

case trim-error-30 {callback raises} -body {
    ::trim::search failingCall
} -returnCodes error -match glob -result {*measure callback failed at current code 8: chip not responding*}

case trim-error-31 {frequency garbled} -body {
    ::trim::search {alteredChip 0 abc}
} -returnCodes error -match glob -result {*callback at current code 8, band 3, 0.6 V, frequency 'abc' is not a number*}

case trim-error-32 {swing garbled} -body {
    ::trim::search {alteredChip 1 abc}
} -returnCodes error -match glob -result {*callback at current code 8, band 3, 0.6 V, swing 'abc' is not a number*}

case trim-error-33 {negative swing} -body {
    ::trim::search {alteredChip 1 -0.2}
} -returnCodes error -match glob -result {*callback at current code 8, band 3, 0.6 V, swing -0.2 V is negative*}

case trim-error-34 {single values instead of pairs} -body {
    ::trim::search singleChip
} -returnCodes error -match glob -result {*callback at current code 8, band 3, 0.6 V, returned '4888750000.0', not a pair {frequency swing}*}

case trim-error-35 {chip that is not monotonic in tune voltage} -body {
    ::trim::search bentChip
} -returnCodes error -match glob -result {*band 2 frequency is not strictly monotonic in tune voltage*}

case trim-error-36 {swing not finite} -body {
    ::trim::search {alteredChip 1 Inf}
} -returnCodes error -match glob -result {*callback at current code 8, band 3, 0.6 V, swing 'Inf' is not finite*}

case trim-error-37 {zero frequency} -body {
    ::trim::search {alteredChip 0 0}
} -returnCodes error -match glob -result {*callback at current code 8, band 3, 0.6 V, frequency 0 Hz is not positive*}

case trim-error-38 {callback returns no list} -body {
    ::trim::search unlistedChip
} -returnCodes error -match glob -result {*measure callback returned no list at current code 8*}

case trim-error-39 {frequency rising with band code} -body {
    ::trim::search risingBandChip
} -returnCodes error -match glob -result {*band 4 runs at 4.92 GHz at 0.6 V, not below band 3 at 4.84 GHz*}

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
    ::trim::search {scaledChip 1e-6}
} -setup {
    proc scaledChip {factor current points} {
        lmap pair [chip 5.12875e9 7e6 0.62 $current $points] {
            list [expr {[lindex $pair 0] * $factor}] [lindex $pair 1]
        }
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
