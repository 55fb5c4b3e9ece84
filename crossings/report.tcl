# Writes doc/crossings.rst from the run folders of make crossings
# usage: tclsh crossings/report.tcl RUNS_DIR OUTPUT.rst RUN ...
package require Tcl 8.6
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require vco_rst

# TOML values as far as the configurations use them
proc toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> inner]} {
        return $inner
    }
    if {[string index $text 0] eq "\["} {
        return [lmap {whole inner} [regexp -all -inline {"([^"]*)"} $text] {set inner}]
    }
    return $text
}

# Tables of one configuration and everything it includes
proc read_config {path} {
    set tables {}
    set current {}
    set kind top
    set includes {}
    foreach line [split [rst::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name]} {
            if {$kind ne "top" && $kind ne "other"} {
                lappend tables [list $kind $current]
            }
            set kind $name
            set current {}
            continue
        }
        if {[regexp {^\[} $line]} {
            if {$kind ne "top" && $kind ne "other"} {
                lappend tables [list $kind $current]
            }
            set kind other
            continue
        }
        if {![regexp {^([\w.]+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {$kind eq "top" && $key eq "include"} {
            lappend includes {*}[toml_value $value]
        } elseif {$kind ne "top" && $kind ne "other"} {
            dict set current $key [toml_value $value]
        }
    }
    if {$kind ne "top" && $kind ne "other"} {
        lappend tables [list $kind $current]
    }
    set all {}
    foreach include $includes {
        lappend all {*}[read_config $include]
    }
    foreach table $tables {
        lassign $table kind values
        dict set values source $path
        lappend all [list $kind $values]
    }
    return $all
}

proc tables_of {tables kind} {
    set found {}
    foreach table $tables {
        if {[lindex $table 0] eq $kind} {
            lappend found [lindex $table 1]
        }
    }
    return $found
}

proc row_limit {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    set text [join $parts ", "]
    if {[dict exists $row unit] && $text ne ""} {
        append text " [dict get $row unit]"
    }
    return $text
}

proc row_meets {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return 0
    }
    return 1
}

proc row_source {row} {
    if {[string match *.limits.toml [dict get $row source]]} {
        return specification
    }
    return "own, [dict get $row source]"
}

lassign $argv runs_dir output
set run_names [lrange $argv 2 end]
if {$output eq "" || ![llength $run_names]} {
    puts stderr "usage: tclsh crossings/report.tcl RUNS_DIR OUTPUT.rst RUN ..."
    exit 2
}

# Each run: config.bench.corner
set runs {}
set failures {}
set misses {}
set outside {}
set corner_names {}
set configs [dict create]
foreach run_name $run_names {
    lassign [split $run_name .] config bench corner
    set path crossings/$config.toml
    if {![dict exists $configs $config]} {
        dict set configs $config [read_config $path]
    }
    set tables [dict get $configs $config]
    set folder [file join $runs_dir $run_name]
    if {$corner ni $corner_names} {
        lappend corner_names $corner
    }

    set problems {}
    set files [rst::run_folder $folder]
    dict with files {}
    set samples 0
    if {[file exists [file join $folder samples]]} {
        set samples [string trim [rst::read_file [file join $folder samples]]]
    }
    if {$status eq ""} {
        lappend problems "no status, the run did not finish"
    }
    # a row that was not measured is named only when the bench gave no reason
    set row_problems {}
    foreach line [split $log \n] {
        if {[regexp {\mError\M|\merror:|Traceback|timed out|time-out|not measured|exited with|bench failed} $line]} {
            regsub {; see \S+$} [string trim $line] {} line
            if {[string match "row *" $line]} {
                lappend row_problems $line
            } else {
                lappend problems $line
            }
        }
    }
    if {![llength $problems]} {
        set problems $row_problems
    }
    if {$status ne "" && $status != 0 && ![llength $problems] && ![regexp -line {^row .*, missed} $log]} {
        lappend problems "signoff sim exited with status $status and no missed row"
    }
    # nominal run, then each sample; a bench whose rows all ask for samples
    # (the DAC's step error) runs the samples alone
    set wheres {}
    if {!$samples || [file isdirectory [file join $folder sim spec $bench $corner]]} {
        lappend wheres [list $corner nominal]
    }
    for {set sample 1} {$sample <= $samples} {incr sample} {
        lappend wheres [list ${corner}_sample_$sample $sample]
    }
    set results {}
    set extracted_all {}
    foreach where $wheres {
        lassign $where folder_name sample
        set figures {}
        foreach file {command.log run.log} {
            set bench_log [file join $folder sim spec $bench $folder_name $file]
            if {[file exists $bench_log]} {
                set figures [rst::figures $bench_log {[-+0-9.e]+|[-+]?nan|[-+]?inf}]
                break
            }
        }
        if {![llength $figures]} {
            lappend problems "no figures for sample $sample"
        }

        # blocks that this run took from their extraction
        set cells_file [file join $folder sim spec $bench $folder_name cells.spice]
        if {[file exists $cells_file]} {
            set cells_text [rst::read_file $cells_file]
            set cells [lmap {whole cell} [regexp -all -inline -line {^\* (\w+), extracted by} $cells_text] {set cell}]
            foreach {whole cell} [regexp -all -inline -line {^\.include\s+"?\S*/extracted/(\w+)[.\w]*\.spice"?} $cells_text] {
                lappend cells $cell
            }
            lappend extracted_all [expr {[llength $cells] ? [join $cells ", "] : "none"}]
        } else {
            lappend extracted_all unknown
        }
        lappend results [list $sample $figures]
    }

    set kinds [lsort -unique $extracted_all]
    set extracted [lindex $kinds 0]
    if {[llength $kinds] > 1} {
        set extracted "differs between samples"
    }

    # judge every figure against every row that names it
    set rows [tables_of $tables spec]
    foreach result $results {
        lassign $result sample figures
        foreach {name value} $figures {
            if {![rst::finite $value]} {
                lappend problems "$bench.$name is $value at sample $sample"
                continue
            }
            foreach row $rows {
                if {[dict get $row figure] ne "$bench.$name" || [row_limit $row] eq ""} {
                    continue
                }
                if {[row_meets $row $value]} {
                    continue
                }
                set entry [list [dict get $row name] [row_source $row] "$bench.$name" \
                    [row_limit $row] [rst::number $value] [expr {$sample eq "nominal" ? "$config, $corner" : "$config, $corner, sample $sample"}]]
                if {[dict exists $row corners] && $corner ni [dict get $row corners]} {
                    lappend outside [linsert $entry end [join [dict get $row corners] ", "]]
                } else {
                    lappend misses $entry
                }
            }
        }
    }
    if {[llength $problems]} {
        lappend failures [list $run_name [lsort -unique $problems]]
    }
    lappend runs [dict create name $run_name config $config bench $bench corner $corner \
        extracted $extracted seconds $seconds status $status results $results failed [llength $problems]]
}

# corner definitions, from the configuration of the whole circuit
set corner_rows {}
foreach corner_name $corner_names {
    foreach table [tables_of [dict get $configs vco] corner] {
        if {[dict get $table name] eq $corner_name} {
            set passives [expr {[dict exists $table res] ? "res [dict get $table res], cap [dict get $table cap]" : "nominal"}]
            lappend corner_rows [list $corner_name [dict get $table process] "[dict get $table vdd] V" \
                "[dict get $table temp] C" $passives]
        }
    }
}

set text {.. Generated by crossings/report.tcl from the run folders of ``make crossings``.
   Edit the script, not this file.

Crossings of the ranges
=======================

The crossings set process, supply, temperature and the passives against
each other: slow transistors at -40 C and 1.14 V, fast transistors at
125 C on the same low supply, and the passives at the opposite end to the
transistors at 1.2 V and 27 C. The first is the specification's own ss_cold
corner. ``make crossings`` runs each block's shortest bench once at each
crossing, outside CI. The configurations are crossings/vco.toml and one
for each drawn block (vco_core, band_bank, current_dac, lo_buffer and bias,
each under crossings/ with the block's name). Each includes the
block's own configuration from signoff/ and adds the crossings as corners,
so the benches and rows are the same ones that sign off the design. The
tables below are written by crossings/report.tcl from the run folders under
build/crossings.

}
append text [rst::table {Corner Process Supply Temperature Passives} $corner_rows]

append text {The blocks and their benches are:

- vco_core: vco_core_negres, the core alone as extracted from its layout.
- band_bank: band_bank_step, the bank alone as extracted from its layout.
- current_dac: current_dac_step, the DAC alone as extracted from its
  layout, on its row's 10 fixed-seed mismatch samples (the step error is
  nil without mismatch).
- lo_buffer: lo_buffer_swing, the buffer alone as extracted from its layout.
- bias: bias_reference, the bias block alone as extracted from its layout.
- the whole macro: negres.
- the whole macro: power, which trims the band at current code 8 first.
- the whole macro: lo, which trims band and current first.
- the whole macro: bias_ramp, the bias block in the macro with the core,
  bank, DAC and buffer it feeds (band code 0, current code 8), its supply
  ramped from 0 V in 10 us, at ss_cold and ff_hot_low only.
  The coils are replaced by their series loss, so the core does not
  oscillate during the run. A t99 figure is the time after which the output
  stays within 1% of its value at 20 us, and step_shift_pct is the largest
  difference between that value and the one reached after a 1 ns supply
  step.
- the band bench under 8 fixed-seed mismatch samples at ss_cold, after the
  nominal run.

Every block is drawn, and a run simulates a block from its extracted
layout (capacitance only) wherever the Extracted column of the run table
names it. The whole circuit takes the same netlists as signoff/vco.toml,
with the lumped coils from their models, which are no block of the drawn
macro. Note that a
varactor section's mismatch is that of a single finger, about 5.5 times too
large, because the section's 30 fingers share one draw. In the figure
tables, a sample's column follows its corner's nominal column, and a run of
samples alone (the DAC's) gives the range over its samples.

A figure is judged against every row that names it, whether that row comes
from the specification's limits or from the block's own configuration.
Rows that the specification gives only at other corners (power and lo_lock
at tt) are judged too and listed apart.

Misses
------

}
if {[llength $misses]} {
    append text [rst::table {Row Source Figure Limit Value Run} $misses]
} else {
    append text "Every figure meets its rows at the crossings.\n\n"
}

append text [rst::heading "Rows given at other corners" -]
if {[llength $outside]} {
    append text [rst::table {Row Source Figure Limit Value Run {Row's corners}} $outside]
} else {
    append text "No figure misses a row that the specification gives only at other corners.\n\n"
}

append text [rst::heading "Failed runs" -]
append text [rst::failures $failures "Every run finished and printed its figures."]

append text [rst::heading Runs -]
set cpu_total 0.0
set run_rows {}
foreach run $runs {
    lassign [rst::times [dict get $run seconds]] wall cpu cpu_seconds
    set cpu_total [expr {$cpu_total + $cpu_seconds}]
    set results [dict get $run results]
    set nominal [expr {[lindex $results 0 0] eq "nominal"}]
    set samples [expr {[llength $results] - $nominal}]
    set sampled [expr {$nominal ? ($samples ? "nominal and $samples" : "nominal") : "$samples, no nominal"}]
    lappend run_rows [list [dict get $run config] [dict get $run bench] [dict get $run corner] \
        $sampled [dict get $run extracted] $wall $cpu \
        [expr {[dict get $run failed] ? "failed" : "finished"}]]
}
append text "The runs took [format %.0f [expr {$cpu_total / 60}]] CPU minutes in all.\n\n"
append text [rst::table {Configuration Bench Corner Samples Extracted {Wall (s)} {CPU (s)} Run} $run_rows]

# one table per bench, a column per corner or sample
append text [rst::heading Figures -]
set benches {}
foreach run $runs {
    dict lappend benches "[dict get $run config].[dict get $run bench]" $run
}
dict for {key bench_runs} $benches {
    lassign [split $key .] config bench
    set columns {}
    set names {}
    set values [dict create]
    foreach run $bench_runs {
        set results [dict get $run results]
        # a run of samples alone gets one column, the range over its samples
        if {[llength $results] && [lindex $results 0 0] ne "nominal"} {
            set column "[dict get $run corner], [llength $results] samples"
            lappend columns $column
            set spread [dict create]
            foreach result $results {
                foreach {name value} [lindex $result 1] {
                    if {$name ni $names} {
                        lappend names $name
                    }
                    dict lappend spread $name $value
                }
            }
            dict for {name found} $spread {
                set finite [lmap value $found {expr {[rst::finite $value] ? $value : [continue]}}]
                if {[llength $finite] != [llength $found]} {
                    dict set values $name,$column [list "not finite in a sample"]
                    continue
                }
                set sorted [lsort -real $finite]
                dict set values $name,$column [list "[rst::number [lindex $sorted 0]] to [rst::number [lindex $sorted end]]"]
            }
            continue
        }
        foreach result $results {
            lassign $result sample figures
            set column [dict get $run corner]
            if {$sample ne "nominal"} {
                set column "sample $sample"
            }
            lappend columns $column
            foreach {name value} $figures {
                if {$name ni $names} {
                    lappend names $name
                }
                dict lappend values $name,$column [rst::number $value]
            }
        }
    }
    append text [rst::heading "$bench ($config)" ~]
    set rows {}
    foreach name $names {
        set row [list $name]
        foreach column $columns {
            if {[dict exists $values $name,$column]} {
                lappend row [join [dict get $values $name,$column] ", "]
            } else {
                lappend row none
            }
        }
        lappend rows $row
    }
    if {[llength $rows]} {
        append text [rst::table [linsert $columns 0 Figure] $rows]
    } else {
        append text "No run of this bench printed a figure.\n\n"
    }
}

rst::write $output $text
puts "$output: [llength $runs] runs, [llength $misses] misses, [llength $outside] misses of rows given at other corners, [llength $failures] failed runs"
exit [expr {[llength $failures] ? 1 : 0}]
