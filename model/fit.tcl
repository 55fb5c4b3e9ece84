# Small least-squares tools for the model bench
package require Tcl 8.6
package provide vco_fit 1.0

namespace eval ::fit {}

# Solve A x = b by Gaussian elimination with partial pivoting
proc ::fit::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [list [lindex $vector $row]]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "fit: singular system"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set top [lindex $matrix $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / double([lindex $top $column])}]
            if {$factor == 0} {
                continue
            }
            set line [lindex $matrix $row]
            for {set index $column} {$index <= $size} {incr index} {
                lset line $index [expr {[lindex $line $index] - $factor * [lindex $top $index]}]
            }
            lset matrix $row $line
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $matrix $row $index] * [lindex $result $index]}]
        }
        lset result $row [expr {$sum / double([lindex $matrix $row $row])}]
    }
    return $result
}

# Linear least squares: rows of the design matrix against targets
proc ::fit::linear {rows targets} {
    set size [llength [lindex $rows 0]]
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    foreach row $rows target $targets {
        for {set i 0} {$i < $size} {incr i} {
            set value [lindex $row $i]
            lset right $i [expr {[lindex $right $i] + $value * $target}]
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $value * [lindex $row $j]}]
            }
        }
    }
    return [solve $normal $right]
}

proc ::fit::sum_squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Levenberg-Marquardt on a command that maps parameters to residuals.
# steps gives each parameter's finite-difference step.
proc ::fit::levenberg {command start steps {iterations 40}} {
    set parameters $start
    set residuals [{*}$command $parameters]
    set cost [sum_squares $residuals]
    set size [llength $parameters]
    set damping 1e-3
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        # Jacobian by forward differences
        set columns {}
        for {set j 0} {$j < $size} {incr j} {
            set moved $parameters
            set step [lindex $steps $j]
            lset moved $j [expr {[lindex $parameters $j] + $step}]
            set shifted [{*}$command $moved]
            lappend columns [lmap new $shifted old $residuals {expr {($new - $old) / $step}}]
        }
        set normal {}
        set gradient {}
        for {set i 0} {$i < $size} {incr i} {
            set line {}
            for {set j 0} {$j < $size} {incr j} {
                set sum 0.0
                foreach a [lindex $columns $i] b [lindex $columns $j] {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend line $sum
            }
            lappend normal $line
            set sum 0.0
            foreach a [lindex $columns $i] r $residuals {
                set sum [expr {$sum + $a * $r}]
            }
            lappend gradient [expr {-$sum}]
        }

        # damped step, raised until the cost falls
        set improved 0
        while {$damping < 1e8} {
            set damped $normal
            for {set i 0} {$i < $size} {incr i} {
                set diagonal [lindex $normal $i $i]
                lset damped $i $i [expr {$diagonal * (1 + $damping) + 1e-30}]
            }
            if {[catch {solve $damped $gradient} delta]} {
                set damping [expr {$damping * 10}]
                continue
            }
            set trial [lmap value $parameters change $delta {expr {$value + $change}}]
            if {[catch {{*}$command $trial} trialResiduals]} {
                set damping [expr {$damping * 10}]
                continue
            }
            set trialCost [sum_squares $trialResiduals]
            if {$trialCost < $cost} {
                set improved [expr {($cost - $trialCost) / $cost}]
                set parameters $trial
                set residuals $trialResiduals
                set cost $trialCost
                set damping [expr {max($damping / 10, 1e-9)}]
                break
            }
            set damping [expr {$damping * 10}]
        }
        if {$improved < 1e-7} {
            break
        }
    }
    return [list $parameters [expr {sqrt($cost / [llength $residuals])}]]
}
