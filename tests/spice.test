# Unit tests of the SPICE number reader
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set auto_path [linsert $auto_path 0 [file join $root lib]]
set loaded [expr {![catch {package require -exact vco_spice 1.0} loadMessage]}]
tcltest::testConstraint loaded $loaded

# Relative, so that a scale off by 10^3 or a lost sign fails
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-9 * abs($want)} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch near near

proc read_all {args} {
    lmap text $args {::spice::number $text}
}

# Scales

test spice-number-1 "plain numbers" -constraints loaded -body {
    read_all 0 7 -7 +7 0.33 3.1 .5 1. 22e-15 1E3 -3.3e-2
} -match near -result {0 7 -7 7 0.33 3.1 0.5 1 22e-15 1e3 -0.033}

test spice-number-2 "every scale in lower case" -constraints loaded -body {
    read_all 1t 1g 1meg 1k 1mil 1m 1u 1n 1p 1f 1a
} -match near -result {1e12 1e9 1e6 1e3 25.4e-6 1e-3 1e-6 1e-9 1e-12 1e-15 1e-18}

test spice-number-3 "every scale in upper case" -constraints loaded -body {
    read_all 1T 1G 1MEG 1K 1MIL 1M 1U 1N 1P 1F 1A
} -match near -result {1e12 1e9 1e6 1e3 25.4e-6 1e-3 1e-6 1e-9 1e-12 1e-15 1e-18}

test spice-number-4 "1a is atto, not 1" -constraints loaded -body {
    ::spice::number 1a
} -match near -result 1e-18

test spice-number-5 "1M is milli, 1meg and 1Meg are mega" -constraints loaded -body {
    read_all 1M 1meg 1Meg
} -match near -result {1e-3 1e6 1e6}

test spice-number-6 "mantissa with decimals, sign and exponent before a scale" -constraints loaded -body {
    read_all 2.5mil -3.3e-2k 10F 1.2f -4.7p 2.5n +0.5u
} -match near -result {63.5e-6 -33 1e-14 1.2e-15 -4.7e-12 2.5e-9 0.5e-6}

# A leading zero would be octal to expr
test spice-number-7 "leading zeros are decimal" -constraints loaded -body {
    read_all 010 08f 0.09
} -match near -result {10 8e-15 0.09}

# Refused values

foreach {name text} {
    unknown-scale 1x
    unknown-scale-decimal 2.5q
    unit-after-scale 1fF
    unit-after-meg 1megohm
    unit-alone 3V
    word abc
    empty {}
    bare-scale f
    bare-meg meg
    exponent-without-digits 1e
    two-points 1..2
    garbled-mantissa 1..2e
    two-numbers {1 2}
    two-signs --1
    space-before { 1f}
    hexadecimal 0x10
    infinity Inf
    not-a-number NaN
    overflow 1e999
} {
    test spice-refused-$name "'$text' is refused and named" -constraints loaded -body {
        ::spice::number $text
    } -returnCodes error -match glob -result "spice: *'$text'*"
}

# Summary

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
if {!$loaded} {
    puts "package vco_spice did not load: $loadMessage"
}
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
