# Trim search that measures the table on a bench

# Measured points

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

    # A shift of more than a band step can leave the target beyond the
    # neighbour too. While the neighbour still locks short of the centre on
    # the side the walk goes, by more than walk_beyond, the next band out is
    # measured as well.
    set near $band
    while {1} {
        set farPoints [lindex [dict get [estimated run [list $neighbour] $current] $neighbour] 1]
        set next [expr {$move < 0 ? $neighbour - 1 : $neighbour + 1}]
        if {[llength $farPoints] < 2 || $next < [setting band_min] || $next > [setting band_max]} {
            break
        }
        set short [expr {[interpolate $farPoints [setting target]] - $centre}]
        if {$move < 0} {
            set short [expr {-$short}]
        }
        if {$short <= [setting walk_beyond]} {
            break
        }
        set near $neighbour
        set neighbour $next
        ask run $current [list [list $neighbour $centre]]
    }

    # The estimate borrows its shape from another code, so once the chosen
    # band's own tune ends are known it may still lock short; then the next
    # band out is tried too, twice at most.
    set candidates [list $near $neighbour]
    for {set round 0} {1} {incr round} {
        set choice [choose [estimated run $candidates $current]]
        set chosen [dict get $choice band]
        if {$chosen != $band} {
            ask run $current [list [list $chosen [setting tune_low]] [list $chosen [setting tune_high]]]
            set choice [choose [estimated run $candidates $current]]
            set chosen [dict get $choice band]
        }
        set short [expr {[dict get $choice vtune] - $centre}]
        if {$move < 0} {
            set short [expr {-$short}]
        }
        set next [expr {$move < 0 ? $chosen - 1 : $chosen + 1}]
        if {$short <= [setting walk_beyond] || $round >= 2 || $next in $candidates \
                || $next < [setting band_min] || $next > [setting band_max]} {
            break
        }
        ask run $current [list [list $next $centre]]
        set candidates [list $chosen $next]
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
