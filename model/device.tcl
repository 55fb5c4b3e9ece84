# The core transistor and varactor equations of model/vco_tank.va, for fitting
package require Tcl 8.6
package provide vco_device 1.0

namespace eval ::device {}

proc ::device::overdrive {p vgs vds vs} {
    set smooth [dict get $p v_smooth]
    set x [expr {($vgs - [dict get $p v_t0] - [dict get $p k_body] * ($vs - [dict get $p v_sref])
        + [dict get $p dibl] * $vds) / $smooth}]
    if {$x > 40} {
        return [expr {$smooth * $x}]
    }
    return [expr {$smooth * log(1 + exp($x))}]
}

proc ::device::drain_current {p vgs vds vs} {
    set over [overdrive $p $vgs $vds $vs]
    return [expr {[dict get $p beta] * $over * $over / (1 + [dict get $p theta] * $over)
        * (1 + [dict get $p lambda] * $vds)
        * tanh($vds / ([dict get $p k_sat] * $over + [dict get $p v_sat0]))}]
}

# Overdrive of the channel charge, with its own threshold and smoothing
proc ::device::charge_overdrive {p vgs vds vs} {
    set smooth [dict get $p v_smoothq]
    set x [expr {($vgs - [dict get $p v_tq] - [dict get $p k_body] * ($vs - [dict get $p v_sref])
        + [dict get $p dibl] * $vds) / $smooth}]
    if {$x > 40} {
        return [expr {$smooth * $x}]
    }
    return [expr {$smooth * log(1 + exp($x))}]
}

proc ::device::channel_ends {p vgs vds vs} {
    set a [charge_overdrive $p $vgs $vds $vs]
    set b [expr {$a * (1 - tanh($vds / ([dict get $p k_charge] * $a + [dict get $p v_charge0])))}]
    return [list $a $b]
}

proc ::device::gate_charge {p vgs vds vs} {
    lassign [channel_ends $p $vgs $vds $vs] a b
    return [expr {2.0 / 3.0 * ($a * $a + $a * $b + $b * $b) / ($a + $b + 1e-12)}]
}

proc ::device::drain_charge {p vgs vds vs} {
    lassign [channel_ends $p $vgs $vds $vs] a b
    return [expr {2.0 / 15.0 * (3 * $b * $b * $b + 6 * $a * $b * $b + 4 * $a * $a * $b + 2 * $a * $a * $a)
        / (($a + $b) * ($a + $b) + 1e-24)}]
}

# Derivatives of a device function against the gate, drain and source
# node voltages, by central differences
proc ::device::slopes {function p vg vd vs} {
    set h 1e-4
    set result {}
    foreach node {g d s} {
        set up [list $vg $vd $vs]
        set down $up
        set index [lsearch {g d s} $node]
        lset up $index [expr {[lindex $up $index] + $h}]
        lset down $index [expr {[lindex $down $index] - $h}]
        lassign $up g1 d1 s1
        lassign $down g2 d2 s2
        set high [$function $p [expr {$g1 - $s1}] [expr {$d1 - $s1}] $s1]
        set low [$function $p [expr {$g2 - $s2}] [expr {$d2 - $s2}] $s2]
        lappend result [expr {($high - $low) / (2 * $h)}]
    }
    return $result
}

proc ::device::log_cosh {x} {
    set y [expr {abs($x)}]
    return [expr {$y + log(1 + exp(-2 * $y)) - log(2.0)}]
}

proc ::device::varactor_capacitance {p u} {
    return [expr {[dict get $p c_var0]
        + [dict get $p c_var1] * tanh(($u - [dict get $p u_var1]) / [dict get $p w_var1])
        + [dict get $p c_var2] * tanh(($u - [dict get $p u_var2]) / [dict get $p w_var2])}]
}

# Series loss: a step up where the well accumulates, with a bump at the step
proc ::device::varactor_loss {p u} {
    set x [expr {($u - [dict get $p u_rvar]) / [dict get $p w_rvar]}]
    set step [expr {0.5 * (1 + tanh($x))}]
    return [expr {[dict get $p r_var0] + [dict get $p r_var1] * $step
        + [dict get $p r_var2] * $step / cosh(($u - [dict get $p u_rvar]) / [dict get $p w_rbump])}]
}

# Buffer input under a differential voltage v: the drop of each side's
# capacitance from its value at v = 0, a flat-topped step of height c_buffer_swing
proc ::device::buffer_drop {p v} {
    set u [dict get $p u_buffer]
    set w [dict get $p w_buffer]
    set top [expr {tanh($u / $w)}]
    set bump [expr {0.5 * (tanh(($v + $u) / $w) - tanh(($v - $u) / $w))}]
    return [expr {[dict get $p c_buffer_swing] * (1 - $bump / $top)}]
}
