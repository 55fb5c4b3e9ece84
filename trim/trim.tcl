# Production band and current trim of the VCO
package require Tcl 8.6
package provide vco_trim 1.0

namespace eval ::trim {
    variable settings [dict create \
        target 4.87e9 \
        window_low 4.84e9 \
        window_high 4.90e9 \
        centre 0.6 \
        tune_low 0.2 \
        tune_high 1.0 \
        swing 0.6 \
        band_min 0 \
        band_max 7 \
        code_min 0 \
        code_max 15 \
        start_code 8 \
        vtune_max 1.8 \
        same_point 1e-6 \
        tie 1e-9 \
        nominal_band0 5.06e9 \
        nominal_band_step 69e6 \
        nominal_code_step 7e6 \
        nominal_current 1 \
        tune_resolution 1e-4 \
        window_move 0.02 \
        rounds 40]
}

proc ::trim::setting {name} {
    variable settings
    if {![dict exists $settings $name]} {
        error "trim: no setting '$name' (known: [dict keys $settings])"
    }
    return [dict get $settings $name]
}

# Value checks

proc ::trim::number {what value} {
    if {![string is double -strict $value]} {
        error "trim: $what '$value' is not a number"
    }
    if {[catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "trim: $what '$value' is not finite"
    }
    return [expr {double($value)}]
}

proc ::trim::frequency {what value} {
    set number [number "$what frequency" $value]
    if {$number <= 0} {
        error "trim: $what frequency $value Hz is not positive"
    }
    return $number
}

proc ::trim::swing_value {what value} {
    set number [number "$what swing" $value]
    if {$number < 0} {
        error "trim: $what swing $value V is negative"
    }
    return $number
}

proc ::trim::ghz {freq} {
    return "[format %.6g [expr {$freq / 1e9}]] GHz"
}

proc ::trim::band_code {band} {
    set low [setting band_min]
    set high [setting band_max]
    if {![string is integer -strict $band] || $band < $low || $band > $high} {
        error "trim: band '$band' is not a band code $low to $high"
    }
    return [expr {int($band)}]
}

proc ::trim::current_code {code} {
    set low [setting code_min]
    set high [setting code_max]
    if {![string is integer -strict $code] || $code < $low || $code > $high} {
        error "trim: current code '$code' is not a code $low to $high"
    }
    return [expr {int($code)}]
}

# One band's points, sorted by tune voltage and checked. The result is
# {sign points}, with sign +1 or -1 for frequency against tune voltage, or 0
# for a single point.
proc ::trim::band_points {table band} {
    if {![dict exists $table $band]} {
        error "trim: band $band is missing from the table"
    }
    set limit [setting vtune_max]
    set checked {}
    foreach pair [dict get $table $band] {
        if {[catch {llength $pair} size] || $size != 2} {
            error "trim: band $band has point '$pair', not a pair {vtune frequency}"
        }
        lassign $pair vtune freq
        set vtune [number "band $band tune voltage" $vtune]
        if {$vtune < 0 || $vtune > $limit} {
            error "trim: band $band tune voltage $vtune V is outside 0 to $limit V"
        }
        set freq [frequency "band $band at $vtune V" $freq]
        lappend checked [list $vtune $freq]
    }
    if {[llength $checked] == 0} {
        error "trim: band $band has no points"
    }
    set checked [lsort -real -index 0 $checked]

    set sign 0
    set previous {}
    foreach point $checked {
        if {$previous ne {}} {
            lassign $previous v0 f0
            lassign $point v1 f1
            if {$v1 - $v0 < [setting same_point]} {
                error "trim: band $band has tune point $v1 V twice"
            }
            set step [expr {$f1 > $f0 ? 1 : ($f1 < $f0 ? -1 : 0)}]
            if {$step == 0 || ($sign != 0 && $step != $sign)} {
                error "trim: band $band frequency is not strictly monotonic in tune voltage between $v0 and $v1 V"
            }
            set sign $step
        }
        set previous $point
    }
    return [list $sign $checked]
}

proc ::trim::at_centre {points} {
    set centre [setting centre]
    foreach point $points {
        if {abs([lindex $point 0] - $centre) < [setting same_point]} {
            return [lindex $point 1]
        }
    }
    return {}
}

# Every band read and checked, with 0.6 V frequencies falling with band
# code. Returns a dict band -> {sign points}.
proc ::trim::read_table {table} {
    if {[catch {dict size $table}]} {
        error "trim: table is not a dict of band codes"
    }
    set seen {}
    dict for {band points} $table {
        set code [band_code $band]
        if {$code in $seen} {
            error "trim: band $code appears twice in the table"
        }
        lappend seen $code
    }

    set bands [dict create]
    set previous {}
    for {set band [setting band_min]} {$band <= [setting band_max]} {incr band} {
        set key [table_key $table $band]
        set entry [band_points $table $key]
        set centreFreq [at_centre [lindex $entry 1]]
        if {$centreFreq eq {}} {
            error "trim: band $band has no point at [setting centre] V"
        }
        if {$previous ne {} && $centreFreq >= [lindex $previous 1]} {
            error "trim: band $band runs at [ghz $centreFreq] at [setting centre] V, not below band [lindex $previous 0] at [ghz [lindex $previous 1]]"
        }
        set previous [list $band $centreFreq]
        dict set bands $band $entry
    }
    return $bands
}

# Keys are matched by value, so a band written as +3 is still found
proc ::trim::table_key {table band} {
    foreach key [dict keys $table] {
        if {[string is integer -strict $key] && $key == $band} {
            return $key
        }
    }
    error "trim: band $band is missing from the table"
}

proc ::trim::bracket_of {bands} {
    set target [setting target]
    set centre {}
    dict for {band entry} $bands {
        lappend centre $band [at_centre [lindex $entry 1]]
    }
    set low [setting band_min]
    set high [setting band_max]
    for {set band $low} {$band < $high} {incr band} {
        if {[dict get $centre $band] >= $target && [dict get $centre [expr {$band + 1}]] < $target} {
            return [list $band [expr {$band + 1}]]
        }
    }
    if {[dict get $centre $low] < $target} {
        return [list $low [expr {$low + 1}]]
    }
    return [list [expr {$high - 1}] $high]
}

proc ::trim::bracket {table} {
    return [bracket_of [read_table $table]]
}

# The whole table, including the bracketing bands' tune points and one sign
# of tuning slope for every band
proc ::trim::check_table {table} {
    set bands [read_table $table]

    foreach band [bracket_of $bands] {
        set count [llength [lindex [dict get $bands $band] 1]]
        if {$count < 2} {
            error "trim: band $band brackets [ghz [setting target]] at [setting centre] V but has only $count tune point"
        }
    }

    set first {}
    dict for {band entry} $bands {
        set sign [lindex $entry 0]
        if {$sign == 0} {
            continue
        }
        if {$first eq {}} {
            set first [list $band $sign]
        } elseif {$sign != [lindex $first 1]} {
            set word [dict create 1 rises -1 falls]
            error "trim: band $band [dict get $word $sign] with tune voltage while band [lindex $first 0] [dict get $word [lindex $first 1]]"
        }
    }
    return $bands
}

# Interpolation

proc ::trim::inside {points freq} {
    set f0 [lindex $points 0 1]
    set f1 [lindex $points end 1]
    return [expr {$freq >= min($f0, $f1) && $freq <= max($f0, $f1)}]
}

# Piecewise linear in tune voltage. Beyond the measured range the end
# segment on that side is extended.
proc ::trim::interpolate {points freq} {
    set last [expr {[llength $points] - 2}]
    set segment {}
    for {set index 0} {$index <= $last} {incr index} {
        set f0 [lindex $points $index 1]
        set f1 [lindex $points [expr {$index + 1}] 1]
        if {$freq >= min($f0, $f1) && $freq <= max($f0, $f1)} {
            set segment $index
            break
        }
    }
    if {$segment eq {}} {
        set segment [expr {abs($freq - [lindex $points 0 1]) < abs($freq - [lindex $points end 1]) ? 0 : $last}]
    }
    lassign [lindex $points $segment] v0 f0
    lassign [lindex $points [expr {$segment + 1}]] v1 f1
    return [expr {$v0 + ($freq - $f0) * ($v1 - $v0) / ($f1 - $f0)}]
}

proc ::trim::tune_for {table band freq} {
    if {[catch {dict size $table}]} {
        error "trim: table is not a dict of band codes"
    }
    set band [band_code $band]
    set freq [frequency "requested" $freq]
    set points [lindex [band_points $table [table_key $table $band]] 1]
    if {[llength $points] < 2} {
        error "trim: band $band has only one tune point, so no tune voltage can be found for [ghz $freq]"
    }
    return [interpolate $points $freq]
}

# Band choice

# Bands with a single point are left out. Their 0.6 V frequency lies
# beyond a bracketing band's, so they are farther from 0.6 V.
proc ::trim::choose {bands} {
    set target [setting target]
    set centre [setting centre]
    set best {}
    set votes {}
    dict for {band entry} $bands {
        set points [lindex $entry 1]
        if {[llength $points] < 2} {
            continue
        }
        set vtune [interpolate $points $target]
        set distance [expr {abs($vtune - $centre)}]
        lappend votes $band $vtune
        if {$best eq {} || $distance < $bestDistance - [setting tie]} {
            set best $band
            set bestDistance $distance
            set bestTune $vtune
        }
    }
    if {![inside [lindex [dict get $bands $best] 1] $target]} {
        error [format "trim: no band reaches %s inside its measured tune range (the nearest is band %d at %.4g V by extrapolation)" \
            [ghz $target] $best $bestTune]
    }
    return [dict create band $best vtune $bestTune votes $votes]
}

proc ::trim::pick_band {table} {
    return [dict get [choose [check_table $table]] band]
}

proc ::trim::window_of {bands band} {
    set points [lindex [dict get $bands $band] 1]
    if {[llength $points] < 2} {
        error "trim: band $band has only one tune point, so its window cannot be found"
    }
    set result {}
    foreach name {window_low window_high} {
        set freq [setting $name]
        set vtune [interpolate $points $freq]
        if {![inside $points $freq]} {
            error [format "trim: band %d does not reach %s inside its measured tune range (%.4g V by extrapolation)" \
                $band [ghz $freq] $vtune]
        }
        lappend result $vtune
    }
    return $result
}

proc ::trim::window {table band} {
    set band [band_code $band]
    return [window_of [check_table $table] $band]
}

# Current choice

proc ::trim::counted {swings} {
    if {[catch {dict size $swings}]} {
        error "trim: swing table is not a dict of current codes"
    }
    set result {}
    dict for {code pair} $swings {
        set code [current_code $code]
        if {[catch {llength $pair} size] || $size != 2} {
            error "trim: current code $code needs two swings (at [ghz [setting window_low]] and [ghz [setting window_high]]), got '$pair'"
        }
        lassign $pair low high
        set low [swing_value "current code $code" $low]
        set high [swing_value "current code $code" $high]
        if {[dict exists $result $code]} {
            error "trim: current code $code appears twice in the swing table"
        }
        dict set result $code [expr {min($low, $high)}]
    }
    return [lsort -integer -index 0 -stride 2 $result]
}

proc ::trim::pick_current {swings} {
    set table [counted $swings]
    set limit [setting swing]

    set lowest {}
    dict for {code swing} $table {
        if {$swing >= $limit} {
            if {$lowest eq {}} {
                set lowest $code
            }
        } elseif {$lowest ne {}} {
            error "trim: swing is not monotonic in current code: code $lowest reaches $limit V and code $code above it gives $swing V"
        }
    }

    set top [setting code_max]
    if {$lowest eq {}} {
        if {[dict exists $table $top]} {
            error "trim: no current code reaches $limit V (code $top gives [dict get $table $top] V)"
        }
        error "trim: no measured current code reaches $limit V and code $top is missing"
    }
    set below [expr {$lowest - 1}]
    if {$lowest > [setting code_min] && ![dict exists $table $below]} {
        error "trim: code $lowest reaches $limit V but code $below is missing, so $lowest is not proven lowest"
    }
    return $lowest
}

# Search

# Tune voltages are set to the tester's resolution, so a point is known by
# the value it was set to
proc ::trim::volts {vtune} {
    set step [setting tune_resolution]
    return [expr {double([format %.10g [expr {round($vtune / $step) * $step}]])}]
}

proc ::trim::asked_since {runName before} {
    upvar 1 $runName run
    set count [expr {[dict get $run points] - $before}]
    return [expr {$count == 1 ? "1 point" : "$count points"}]
}

proc ::trim::mean {values} {
    return [expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# One call for the points not yet known. Each point gives frequency and
# swing together.
proc ::trim::ask {runName current points} {
    upvar 1 $runName run
    set current [current_code $current]
    set keys {}
    set missing {}
    foreach point $points {
        lassign $point band vtune
        set point [list [band_code $band] [volts $vtune]]
        lappend keys [list $current {*}$point]
        if {![dict exists $run known [list $current {*}$point]] && $point ni $missing} {
            lappend missing $point
        }
    }
    if {[llength $missing]} {
        take run $current $missing
    }
    return [lmap key $keys {dict get $run known $key}]
}

proc ::trim::take {runName current points} {
    upvar 1 $runName run
    if {[catch {{*}[dict get $run measureCmd] $current $points} values]} {
        error "trim: measure callback failed at current code $current: $values"
    }
    if {[catch {llength $values} count]} {
        error "trim: measure callback returned no list at current code $current"
    }
    if {$count != [llength $points]} {
        error "trim: measure callback returned $count values for [llength $points] points at current code $current"
    }
    foreach point $points pair $values {
        lassign $point band vtune
        set where "callback at current code $current, band $band, $vtune V,"
        if {[catch {llength $pair} size] || $size != 2} {
            error "trim: $where returned '$pair', not a pair {frequency swing}"
        }
        set freq [frequency $where [lindex $pair 0]]
        set swing [swing_value $where [lindex $pair 1]]
        dict set run known [list $current $band $vtune] [list $freq $swing]
        dict lappend run measured [list $current $band $vtune $freq $swing]
    }
    dict incr run points [llength $points]
    dict incr run calls
}

# Curves

# {sign points} of a band at a current code from what was measured, or
# empty if nothing was
proc ::trim::measured_entry {runName current band} {
    upvar 1 $runName run
    set points {}
    dict for {key value} [dict get $run known] {
        lassign $key code other vtune
        if {$code == $current && $other == $band} {
            lappend points [list $vtune [lindex $value 0]]
        }
    }
    if {![llength $points]} {
        return {}
    }
    return [band_points [dict create $band $points] $band]
}

proc ::trim::measured_curve {runName current band} {
    upvar 1 $runName run
    return [lindex [measured_entry run $current $band] 1]
}

proc ::trim::codes_of {runName band} {
    upvar 1 $runName run
    set codes {}
    dict for {key value} [dict get $run known] {
        lassign $key code other
        if {$other == $band && $code ni $codes} {
            lappend codes $code
        }
    }
    return [lsort -integer $codes]
}

proc ::trim::frequency_at {points vtune} {
    set last [expr {[llength $points] - 2}]
    if {$last < 0} {
        return [lindex $points 0 1]
    }
    set segment $last
    for {set index 0} {$index < $last} {incr index} {
        if {$vtune <= [lindex $points [expr {$index + 1}] 0]} {
            set segment $index
            break
        }
    }
    lassign [lindex $points $segment] v0 f0
    lassign [lindex $points [expr {$segment + 1}]] v1 f1
    return [expr {$f0 + ($vtune - $v0) * ($f1 - $f0) / ($v1 - $v0)}]
}

proc ::trim::span {points} {
    return [expr {[lindex $points end 0] - [lindex $points 0 0]}]
}

# The measured curve that lends its shape beyond a band's own points: the
# same band at another code if it has one, else the nearest band. The
# widest comes first, then the nearest code.
proc ::trim::donor {runName band current} {
    upvar 1 $runName run
    set best {}
    set bestRank {}
    set seen {}
    dict for {key value} [dict get $run known] {
        lassign $key code other
        if {[list $code $other] in $seen || ($code == $current && $other == $band)} {
            continue
        }
        lappend seen [list $code $other]
        set points [measured_curve run $code $other]
        if {[llength $points] < 2} {
            continue
        }
        set rank [list [expr {abs($other - $band)}] [expr {-[span $points]}] [expr {abs($code - $current)}] $code]
        if {$best eq {} || [ranks_before $rank $bestRank]} {
            set best $points
            set bestRank $rank
        }
    }
    return $best
}

proc ::trim::ranks_before {rank other} {
    foreach mine $rank theirs $other {
        if {$mine < $theirs - [setting same_point]} {
            return 1
        }
        if {$mine > $theirs + [setting same_point]} {
            return 0
        }
    }
    return 0
}

# Frequency moved a current code on a band, against its widest curve.
# With one code measured the nominal step is taken.
proc ::trim::code_step {runName band} {
    upvar 1 $runName run
    set reference {}
    foreach code [codes_of run $band] {
        set points [measured_curve run $code $band]
        if {[llength $points] >= 2 && ($reference eq {} || [span $points] > $widest + [setting same_point])} {
            set reference $code
            set widest [span $points]
        }
    }
    if {$reference eq {}} {
        return [setting nominal_code_step]
    }
    set steps {}
    foreach code [codes_of run $band] {
        if {$code != $reference} {
            lappend steps [expr {[shift run $band $reference $code] / ($code - $reference)}]
        }
    }
    if {![llength $steps]} {
        return [setting nominal_code_step]
    }
    return [mean $steps]
}

# Mean frequency move of a band's points at one code against its curve at another
proc ::trim::shift {runName band from to} {
    upvar 1 $runName run
    if {$from == $to} {
        return 0.0
    }
    set reference [curve run $band $from]
    set moves [lmap point [measured_curve run $to $band] {
        expr {[lindex $point 1] - [frequency_at $reference [lindex $point 0]]}
    }]
    return [mean $moves]
}

# Best estimate of a band's curve at a current code. The measured points
# are kept, and beyond them the donor curve is moved to meet the end point
# on that side. A code with no points takes the nearest measured code's
# curve, moved by the code step.
proc ::trim::curve {runName band current} {
    upvar 1 $runName run
    set entry [measured_entry run $current $band]
    if {![llength $entry]} {
        set codes [codes_of run $band]
        if {![llength $codes]} {
            error "trim: band $band has no measured point"
        }
        set nearest [lindex $codes 0]
        foreach code $codes {
            if {abs($code - $current) < abs($nearest - $current)} {
                set nearest $code
            }
        }
        set move [expr {[code_step run $band] * ($current - $nearest)}]
        return [lmap point [curve run $band $nearest] {
            list [lindex $point 0] [expr {[lindex $point 1] + $move}]
        }]
    }

    lassign $entry sign own
    set donor [donor run $band $current]
    if {$donor eq {}} {
        return $own
    }
    set donorSign [lindex [band_points [dict create $band $donor] $band] 0]
    if {$sign * $donorSign < 0} {
        set word [dict create 1 rises -1 falls]
        error "trim: band $band [dict get $word $sign] with tune voltage at current code $current while its reference curve [dict get $word $donorSign]"
    }

    set first [lindex $own 0 0]
    set last [lindex $own end 0]
    set below [expr {[lindex $own 0 1] - [frequency_at $donor $first]}]
    set above [expr {[lindex $own end 1] - [frequency_at $donor $last]}]
    set result $own
    foreach point $donor {
        lassign $point vtune freq
        if {$vtune < $first - [setting same_point]} {
            lappend result [list $vtune [expr {$freq + $below}]]
        } elseif {$vtune > $last + [setting same_point]} {
            lappend result [list $vtune [expr {$freq + $above}]]
        }
    }
    return [lsort -real -index 0 $result]
}

proc ::trim::estimated {runName bands current} {
    upvar 1 $runName run
    set result [dict create]
    foreach band [lsort -integer $bands] {
        dict set result $band [band_points [dict create $band [curve run $band $current]] $band]
    }
    return $result
}

proc ::trim::window_on {points} {
    return [lmap name {window_low window_high} {interpolate $points [setting $name]}]
}

# Band step

# The pair predicted from the nominal band plan is measured at 0.6 V and
# walked a band at a time until it brackets the target, then its tune ends
# are measured
proc ::trim::band_step {runName current} {
    upvar 1 $runName run
    set target [setting target]
    set centre [setting centre]
    set low [setting band_min]
    set high [setting band_max]
    set before [dict get $run points]

    set upper [expr {int(floor(([setting nominal_band0] - $target) / [setting nominal_band_step]))}]
    set upper [expr {min(max($upper, $low), $high - 1)}]
    set predicted [list $upper [expr {$upper + 1}]]

    set settled 0
    for {set count $low} {$count <= $high} {incr count} {
        set lower [expr {$upper + 1}]
        lassign [ask run $current [list [list $upper $centre] [list $lower $centre]]] upperPair lowerPair
        set fUpper [lindex $upperPair 0]
        set fLower [lindex $lowerPair 0]
        if {$fLower >= $fUpper} {
            error "trim: band $lower runs at [ghz $fLower] at $centre V, not below band $upper at [ghz $fUpper]"
        }
        if {$fUpper < $target && $upper > $low} {
            incr upper -1
        } elseif {$fLower >= $target && $lower < $high} {
            incr upper
        } else {
            set settled 1
            break
        }
    }
    if {!$settled} {
        error "trim: the band walk at current code $current did not settle"
    }

    set pair [list $upper $lower]
    set ends {}
    foreach band $pair {
        lappend ends [list $band [setting tune_low]] [list $band [setting tune_high]]
    }
    ask run $current $ends

    set bands [dict create]
    foreach band $pair {
        dict set bands $band [measured_entry run $current $band]
    }
    set signUpper [lindex [dict get $bands $upper] 0]
    set signLower [lindex [dict get $bands $lower] 0]
    if {$signUpper * $signLower < 0} {
        set word [dict create 1 rises -1 falls]
        error "trim: band $lower [dict get $word $signLower] with tune voltage while band $upper [dict get $word $signUpper]"
    }

    set choice [choose $bands]
    set band [dict get $choice band]
    lassign [window_of $bands $band] vlow vhigh
    dict lappend run steps [format "band at current %d: predicted bands %s, bracketing bands %s over %s to %s V, band %d locks at %.3f V (%s), window %.3f to %.3f V, %s" \
        $current $predicted $pair [setting tune_low] [setting tune_high] $band [dict get $choice vtune] \
        [others $choice] $vlow $vhigh [asked_since run $before]]
    return $band
}

proc ::trim::others {choice} {
    set list {}
    foreach {band vtune} [dict get $choice votes] {
        if {$band != [dict get $choice band]} {
            lappend list [format "band %d at %.3f V" $band $vtune]
        }
    }
    return [join $list {, }]
}

# Current step

# Each code is tried at its own window as far as it is known, so the
# window is estimated again for every code from the points so far
proc ::trim::probe_window {runName band current} {
    upvar 1 $runName run
    return [lmap vtune [window_on [curve run $band $current]] {
        volts [expr {min(max($vtune, [setting tune_low]), [setting tune_high])}]
    }]
}

# Bisection on (highest failing, lowest passing). The start code is tried
# first, then its neighbour on the side it points to, since the trimmed
# code is usually within a code of it.
proc ::trim::current_step {runName band start} {
    upvar 1 $runName run
    set limit [setting swing]
    set failing [expr {[setting code_min] - 1}]
    set passing [expr {[setting code_max] + 1}]
    set measured [dict create]
    set tried {}
    set probes [list [current_code $start]]
    set before [dict get $run points]

    for {set count 0} {$count < [setting code_max] + 2 && $passing - $failing > 1} {incr count} {
        if {[llength $probes]} {
            set probes [lassign $probes code]
        } else {
            set code [expr {($failing + $passing) / 2}]
        }
        lassign [probe_window run $band $code] vlow vhigh
        set swings [lmap pair [ask run $code [list [list $band $vlow] [list $band $vhigh]]] {lindex $pair 1}]
        dict set measured $code $swings
        set passes [expr {[::tcl::mathfunc::min {*}$swings] >= $limit}]
        lappend tried [format "%d at %.3f to %.3f V %s" $code $vlow $vhigh [expr {$passes ? {pass} : {fail}}]]
        if {$passes} {
            set passing $code
        } else {
            set failing $code
        }
        if {$count == 0} {
            set neighbour [expr {$passes ? $code - 1 : $code + 1}]
            if {$neighbour > $failing && $neighbour < $passing} {
                lappend probes $neighbour
            }
        }
    }

    set code [pick_current $measured]
    dict lappend run steps [format "current on band %d: codes %s, code %d (%.3f V), %s" \
        $band [join $tried {, }] $code [::tcl::mathfunc::min {*}[dict get $measured $code]] \
        [asked_since run $before]]
    return $code
}

# Band again

# At the trimmed code every band has moved by about the same amount, so
# only the neighbour on the side of the move can become nearer. Its curve is
# estimated from its 0.6 V point, and its tune ends are measured only if it
# wins.
proc ::trim::band_again {runName band current} {
    upvar 1 $runName run
    set centre [setting centre]
    set before [dict get $run points]
    if {![llength [measured_curve run $current $band]]} {
        ask run $current [list [list $band $centre]]
    }
    set move [shift run $band [setting start_code] $current]
    set neighbour [expr {$move < 0 ? $band - 1 : $band + 1}]
    set head [format "band at current %d: band %d moved %+.1f MHz" $current $band [expr {$move / 1e6}]]

    if {abs($move) < 1.0 || $neighbour < [setting band_min] || $neighbour > [setting band_max]} {
        dict lappend run steps [format "%s, band %d holds, %s" $head $band [asked_since run $before]]
        return $band
    }

    ask run $current [list [list $neighbour $centre]]
    set choice [choose [estimated run [list $band $neighbour] $current]]
    if {[dict get $choice band] != $band} {
        ask run $current [list [list $neighbour [setting tune_low]] [list $neighbour [setting tune_high]]]
        set choice [choose [estimated run [list $band $neighbour] $current]]
    }

    set chosen [dict get $choice band]
    set verdict [expr {$chosen == $band ? "band $band holds" : "band $chosen replaces band $band"}]
    dict lappend run steps [format "%s, band %d locks at %.3f V (%s), %s, %s" \
        $head $chosen [dict get $choice vtune] [others $choice] $verdict [asked_since run $before]]
    return $chosen
}

# Window check

# The window of a band at a code. Where it lies beyond the tune range on
# the estimate, the tune end on that side is measured before it is refused.
proc ::trim::window_at {runName band current} {
    upvar 1 $runName run
    for {set round 0} {$round < 3} {incr round} {
        set window [window_on [curve run $band $current]]
        set missing {}
        set outside {}
        foreach vtune $window name {window_low window_high} {
            if {$vtune < [setting tune_low] - [setting same_point]} {
                set end [setting tune_low]
            } elseif {$vtune > [setting tune_high] + [setting same_point]} {
                set end [setting tune_high]
            } else {
                continue
            }
            lappend outside [list $name $vtune]
            if {![dict exists $run known [list $current $band [volts $end]]]} {
                lappend missing [list $band $end]
            }
        }
        if {![llength $outside]} {
            return [lmap vtune $window {volts $vtune}]
        }
        if {![llength $missing]} {
            lassign [lindex $outside 0] name vtune
            error [format "trim: band %d does not reach %s inside its tune range at current code %d (%.4g V by extrapolation)" \
                $band [ghz [setting $name]] $current $vtune]
        }
        ask run $current $missing
    }
    error "trim: the window of band $band at current code $current could not be found"
}

proc ::trim::point_near {runName current band vtune} {
    upvar 1 $runName run
    set best {}
    dict for {key value} [dict get $run known] {
        lassign $key code other measured
        set distance [expr {abs($measured - $vtune)}]
        if {$code == $current && $other == $band && $distance <= [setting window_move] + [setting same_point]
                && ($best eq {} || $distance < $bestDistance)} {
            set best [list $measured [lindex $value 1]]
            set bestDistance $distance
        }
    }
    return $best
}

# A code is accepted only from swings taken within the window move setting
# of its window. A code that fails there hands on to the code above.
proc ::trim::settle {runName band current} {
    upvar 1 $runName run
    set limit [setting swing]
    set before [dict get $run points]
    set notes {}
    for {set round 0} {$round < [setting rounds]} {incr round} {
        lassign [window_at run $band $current] vlow vhigh
        set low [point_near run $current $band $vlow]
        set high [point_near run $current $band $vhigh]
        # An end that moved less than the window move keeps its swing, so
        # that no point is asked again a fraction of a millivolt away
        if {$low eq {} || $high eq {}} {
            lappend notes [format "code %d retaken at %.3f to %.3f V" $current $vlow $vhigh]
            set missing {}
            foreach vtune [list $vlow $vhigh] found [list $low $high] {
                if {$found eq {}} {
                    lappend missing [list $band $vtune]
                }
            }
            ask run $current $missing
            continue
        }

        set swing [expr {min([lindex $low 1], [lindex $high 1])}]
        if {$swing >= $limit} {
            lappend notes [format "code %d kept (%.3f V)" $current $swing]
            dict lappend run steps [format "window of band %d: %.3f to %.3f V, %s, %s" \
                $band [lindex $low 0] [lindex $high 0] [join $notes {, }] [asked_since run $before]]
            return [list $current [lindex $low 0] [lindex $high 0]]
        }
        if {$current >= [setting code_max]} {
            error "trim: no current code reaches $limit V at its own window on band $band (code $current gives $swing V)"
        }
        lappend notes [format "code %d fails (%.3f V)" $current $swing]
        incr current
    }
    error "trim: the window of band $band did not settle in [setting rounds] rounds"
}

# The band step alone at one current code, as the power test runs it
proc ::trim::band_search {measureCmd current} {
    set run [dict create measureCmd $measureCmd known {} measured {} points 0 calls 0 steps {}]
    set band [band_step run [current_code $current]]
    return [dict create band $band points [dict get $run points] steps [dict get $run steps] \
        measured [dict get $run measured]]
}

proc ::trim::search {measureCmd} {
    set run [dict create measureCmd $measureCmd known {} measured {} points 0 calls 0 steps {}]

    set band [band_step run [setting start_code]]
    set current [current_step run $band [setting nominal_current]]

    set again [band_again run $band $current]
    if {$again != $band} {
        set band $again
        set current [current_step run $band $current]
    }

    lassign [settle run $band $current] current vlow vhigh
    return [dict create band $band current $current vlow $vlow vhigh $vhigh \
        points [dict get $run points] calls [dict get $run calls] steps [dict get $run steps] \
        measured [dict get $run measured]]
}
