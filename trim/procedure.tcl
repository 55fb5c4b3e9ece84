# Tester's band and current trim of the VCO, from a measured table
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
        nominal_band0 4.94e9 \
        nominal_band_step 50e6 \
        nominal_code_step 7e6 \
        nominal_current 0 \
        tune_resolution 1e-4 \
        window_move 0.02 \
        walk_beyond 0.15 \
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
