#!/usr/bin/env tclsh
# Unit tests of the table writer of the generated documents
package require Tcl 8.6
package require tcltest

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require vco_rst
tcltest::configure -verbose {pass body error}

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

# two bands of a run, as in the tuning curves
set header {Band {0.2 V} {4.87 GHz at}}
set rows {{0 5012.3 {0.512 V}} {7 4701.9 missed}}

case simple-known "a small simple table" -body {
    rst::table $header $rows
} -result "====  ======  ===========
Band  0.2 V   4.87 GHz at
====  ======  ===========
0     5012.3  0.512 V
7     4701.9  missed
====  ======  ===========

"

case list-known "the same table as a list-table" -body {
    rst::list_table $header $rows
} -result ".. list-table::
   :header-rows: 1
   :widths: 4 6 11

   * - Band
     - 0.2 V
     - 4.87 GHz at
   * - 0
     - 5012.3
     - 0.512 V
   * - 7
     - 4701.9
     - missed

"

# a wide header over short cells, and short headers over wide cells
case simple-wide-header "a header wider than its cells" -body {
    rst::table {Temperature Run} {{-40 tt}}
} -result "===========  ===
Temperature  Run
===========  ===
-40          tt
===========  ===

"

case simple-wide-cells "cells wider than their header" -body {
    rst::table {T Run} {{{-40 C} build/records/tt_at_-40} {{27 C} {}}}
} -result "=====  =======================
T      Run
=====  =======================
-40 C  build/records/tt_at_-40
27 C
=====  =======================

"

case list-wide-header "list-table widths from a wide header" -body {
    lindex [split [rst::list_table {Temperature Run} {{-40 tt}}] \n] 2
} -result "   :widths: 11 3"

case list-wide-cells "list-table widths from wide cells, an empty cell kept" -body {
    rst::list_table {T Run} {{{-40 C} build/records/tt_at_-40} {{27 C} {}}}
} -result ".. list-table::
   :header-rows: 1
   :widths: 5 23

   * - T
     - Run
   * - -40 C
     - build/records/tt_at_-40
   * - 27 C
     -

"

# garbled input
case simple-short-row "a row short of a cell fails" -body {
    rst::table $header {{0 5012.3 {0.512 V}} {7 4701.9}}
} -returnCodes error -result "rst: row 2 has 2 cells, the header 3"

case list-long-row "a row with a cell too many fails" -body {
    rst::list_table $header {{0 5012.3 {0.512 V} extra}}
} -returnCodes error -result "rst: row 1 has 4 cells, the header 3"

case number-garbled "a word where a number goes fails" -body {
    rst::number 5012.3MHz %.1f
} -returnCodes error -result "rst: '5012.3MHz' is not a number"

case number-empty "an empty figure fails" -body {
    rst::number ""
} -returnCodes error -result "rst: '' is not a number"

case number-known "figures in the default and a given form" -body {
    list [rst::number 4870.123456] [rst::number 0.51249 %.3f] [rst::number -nan] [rst::number inf]
} -result {4870.1 0.512 -nan inf}

case times-known "wall and CPU seconds, or unknown" -body {
    list [rst::times {61.4 100.25 3.5}] [rst::times ""]
} -result {{61 104 103.75} {? ? 0}}

case failures-known "failed runs as a list, or the sentence for none" -body {
    list [rst::failures {{tt {{no status, the run did not finish} {no figures}}}} None.] [rst::failures {} None.]
} -result [list "- tt: no status, the run did not finish; no figures\n\n" "None.\n\n"]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
