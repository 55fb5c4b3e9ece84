# Unit tests of the finger merge of extracted netlists
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root layout merge_parallel.tcl]
set cases [file join $root tests cases merge]

proc merged {name} {
    global script cases
    return [exec tclsh $script [file join $cases $name]]
}

proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return [lrange $line 1 end]
        }
    }
    return {}
}

test merge-1 "a swapped finger joins its mirror with the mean of each area" -body {
    device [merged fingers.spice] X0
} -result {mid vbn vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1.25 pd=7 ps=9 w=7.5 l=0.5 m=4}

test merge-2 "switch fingers merge with their areas unchanged" -body {
    device [merged fingers.spice] X4
} -result {mid vdd tail vss sky130_fd_pr__nfet_01v8 ad=1.6 as=0.8 pd=10 ps=5 w=5 l=0.15 m=2}

test merge-3 "an end dummy with every terminal on one net is left out" -body {
    device [merged fingers.spice] X6
} -result {}

test merge-4 "other devices merge only when their lines are equal, capacitors pass" -body {
    set text [merged fingers.spice]
    list [device $text X7] [device $text X8] [device $text C0]
} -result {{tail vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2} {} {tail vss 1.5e-15}}

test merge-5 "a device that already has m is refused" -body {
    set path [file join [tcltest::temporaryDirectory] with_m.spice]
    set handle [open $path w]
    puts $handle ".subckt cell a b\nX0 a b b b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15 m=2\n.ends cell"
    close $handle
    catch {exec tclsh $script $path} message
    file delete $path
    string match "*already has m*" $message
} -result 1

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
tcltest::cleanupTests
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
