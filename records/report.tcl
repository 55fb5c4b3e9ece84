# Writes doc/records.rst from the run folders of make records
# usage: tclsh records/report.tcl RUNS_DIR OUTPUT.rst TRANSISTOR_CURVES RUN ...
package require Tcl 8.6
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require vco_rst

set target_mhz 4870.0
set bands {0 1 2 3 4 5 6 7}
set marks {02 0.2 06 0.6 10 1.0}

# Corners of the specification, name to {process vdd temp}
proc read_corners {path} {
    set corners [dict create]
    set current {}
    foreach line [concat [split [rst::read_file $path] \n] {[[end]]}] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {[dict exists $current name]} {
                dict set corners [dict get $current name] $current
            }
            set current {}
            if {$line ne {[[corner]]}} {
                set current {skip 1}
            }
            continue
        }
        if {![dict exists $current skip] && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    return $corners
}

# Rows of a curves file as band -> {vtune freq_mhz} pairs
proc read_curves {path} {
    set curves [dict create]
    foreach line [split [rst::read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 3 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        lassign $words band tune freq
        dict lappend curves $band [list $tune $freq]
    }
    return $curves
}

# Linear interpolation of a falling curve at the target, or empty
proc crossing {pairs target} {
    foreach low [lrange $pairs 0 end-1] high [lrange $pairs 1 end] {
        lassign $low lowTune lowFreq
        lassign $high highTune highFreq
        if {($lowFreq - $target) * ($highFreq - $target) <= 0 && $lowFreq != $highFreq} {
            return [expr {$lowTune + ($target - $lowFreq) / ($highFreq - $lowFreq) * ($highTune - $lowTune)}]
        }
    }
    return {}
}

lassign $argv runs_dir output transistor_curves
set run_names [lrange $argv 3 end]
if {$transistor_curves eq "" || ![llength $run_names]} {
    puts stderr "usage: tclsh records/report.tcl RUNS_DIR OUTPUT.rst TRANSISTOR_CURVES RUN ..."
    exit 2
}
set corners [read_corners signoff/vco.limits.toml]

# Each run: a corner, or tt_at_TEMP for the temperature hold
set runs [dict create]
set failures {}
foreach run_name $run_names {
    set corner $run_name
    set temp ""
    regexp {^(\w+?)_at_(-?[0-9.]+)$} $run_name -> corner temp
    if {![dict exists $corners $corner]} {
        puts stderr "records: no corner $corner in signoff/vco.limits.toml"
        exit 2
    }
    set definition [dict get $corners $corner]
    if {$temp eq ""} {
        set temp [dict get $definition temp]
    }
    set folder [file join $runs_dir $run_name]
    set problems {}
    set files [rst::run_folder $folder]
    dict with files {}
    if {$status eq ""} {
        lappend problems "no status, the run did not finish"
    } elseif {$status != 0} {
        lappend problems "signoff sim exited with status $status"
    }
    foreach line [split $log \n] {
        if {[regexp {\mError\M|\merror:|Traceback|timed out|time-out|exited with|bench failed} $line]} {
            lappend problems [string trim $line]
        }
    }
    set figures [dict create]
    set logs [glob -nocomplain [file join $folder sim spec records * command.log]]
    if {[llength $logs] == 1} {
        set figures [dict create {*}[rst::figures [lindex $logs 0]]]
        set bench_log [file join [file dirname [lindex $logs 0]] bench.log]
        if {[file exists $bench_log]} {
            foreach line [split [rst::read_file $bench_log] \n] {
                if {[string match "bench failed*" $line]} {
                    lappend problems $line
                }
            }
        }
    } else {
        lappend problems "[llength $logs] bench logs, expected one"
    }

    # every band needs its three marks and the coverage figure
    set names {covered}
    foreach band $bands {
        foreach {suffix tune} $marks {
            lappend names band${band}_f${suffix}_mhz
        }
    }
    if {![dict size $figures]} {
        lappend problems "no figures"
        set names {}
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            lappend problems "no figure $name"
        } elseif {![rst::finite [dict get $figures $name]]} {
            lappend problems "$name is [dict get $figures $name]"
        }
    }
    dict for {name value} $figures {
        if {[string match band*_lock_v $name] && ![rst::finite $value]} {
            lappend problems "$name is $value"
        }
    }
    set problems [lsort -unique $problems]
    if {[llength $problems]} {
        lappend failures [list $run_name $problems]
    }
    dict set runs $run_name [dict create corner $corner process [dict get $definition process] \
        vdd [dict get $definition vdd] temp $temp seconds $seconds figures $figures failed [llength $problems]]
}

proc run_label {name run} {
    if {[string match *_at_* $name]} {
        return "[dict get $run corner] at [dict get $run temp] C"
    }
    return [dict get $run corner]
}

proc value_mhz {run name} {
    return [rst::number [dict get $run figures $name] %.1f]
}

# 4.87 GHz in one band of a run: the tune voltage, or the miss
proc lock_text {run band} {
    global target_mhz
    set figures [dict get $run figures]
    if {[dict exists $figures band${band}_lock_v]} {
        return "[rst::number [dict get $figures band${band}_lock_v] %.3f] V"
    }
    set high [dict get $figures band${band}_f02_mhz]
    set low [dict get $figures band${band}_f10_mhz]
    if {$low > $target_mhz} {
        return "missed, [format %.1f $low] MHz at 1.0 V"
    }
    if {$high < $target_mhz} {
        return "missed, [format %.1f $high] MHz at 0.2 V"
    }
    return "missed"
}

set text ".. Generated by records/report.tcl from the run folders of ``make records``.
   Edit the script, not this file.

"
append text [rst::heading "Records on the model" =]
append text [rst::paragraph {The records are long sweeps that we run on the Verilog-A tank
(model/vco_tank.va) rather than on the transistors. Each run takes every
model parameter from block simulations at its own corner and temperature,
the same extraction that the model bench uses, and then sweeps the eight
band codes over the tune range with the model alone, which keeps a run
short. ``make records`` runs outside CI with three runs at a time, through
records/vco.toml (signoff/vco.toml plus the records bench), and keeps one
run folder each under build/records. Every frequency and tune voltage on
this page comes from the model unless a table says it comes from the
transistors.}]
append text [rst::paragraph {A run sweeps the tune voltage from 0.2 to 1.0 V in steps of 0.05 V at
current code 8, all eight bands in one transient per voltage. The
frequency is read from ten periods at the end of a 50 ns transient, as on
the transistor benches. The tune voltage at 4.87 GHz is interpolated
linearly between the two steps around it. The model only covers current
code 8, because its tail current is taken from the current DAC at that
code. Each run folder holds the curves as records.dat, in blocks of one
band each (band, tune voltage, frequency in MHz, swing in V).}]
append text [rst::paragraph {Note that the model bench judges the model against the transistors at
0.6 V only. The comparison at tt further down shows how far that holds
over the whole tune range, and how much it moves the tune voltage at
4.87 GHz.}]

# curves
append text [rst::heading "Tuning curves" -]
append text [rst::paragraph {Frequencies are in MHz at current code 8. The last column gives the
tune voltage at 4.87 GHz, or the miss with the nearest frequency inside
0.2 to 1.0 V.}]
dict for {name run} $runs {
    append text [rst::heading "[run_label $name $run] (build/records/$name)" ~]
    if {[dict get $run failed]} {
        append text "The run failed, see Failed runs.\n\n"
        continue
    }
    append text "Model, [dict get $run process] process, [dict get $run vdd] V, [dict get $run temp] C.\n\n"
    set rows {}
    foreach band $bands {
        set row [list $band]
        foreach {suffix tune} $marks {
            lappend row [value_mhz $run band${band}_f${suffix}_mhz]
        }
        lappend row [lock_text $run $band]
        lappend rows $row
    }
    append text [rst::table {Band {0.2 V} {0.6 V} {1.0 V} {4.87 GHz at}} $rows]
}

# coverage
append text [rst::heading "Coverage of 4.87 GHz" -]
append text [rst::paragraph {A run covers 4.87 GHz when at least one band reaches it inside 0.2 to
1.0 V at current code 8. The last column gives the band whose tune voltage
is nearest 0.6 V, which is how the temperature hold picks its band.}]
set rows {}
dict for {name run} $runs {
    if {[dict get $run failed]} {
        lappend rows [list build/records/$name "[dict get $run temp] C" failed "" ""]
        continue
    }
    set figures [dict get $run figures]
    set reached {}
    foreach band $bands {
        if {[dict exists $figures band${band}_lock_v]} {
            lappend reached $band
        }
    }
    if {[dict get $figures covered] == 1 && [dict exists $figures nearest_band]} {
        set nearest [format %d [dict get $figures nearest_band]]
        lappend rows [list build/records/$name "[dict get $run temp] C" yes [join $reached ", "] \
            "$nearest at [rst::number [dict get $figures nearest_lock_v] %.3f] V"]
    } else {
        lappend rows [list build/records/$name "[dict get $run temp] C" no none none]
    }
}
append text [rst::table {Run Temperature Covered {Bands that reach it} {Nearest 0.6 V}} $rows]

# temperature hold
append text [rst::heading "Temperature hold" -]
set hold_names {}
dict for {name run} $runs {
    if {[dict get $run corner] eq "tt"} {
        lappend hold_names [list [dict get $run temp] $name]
    }
}
set hold_names [lsort -real -index 0 $hold_names]
set trimmed ""
if {[dict exists $runs tt] && ![dict get $runs tt failed] && [dict exists $runs tt figures nearest_band]} {
    set trimmed [format %d [dict get $runs tt figures nearest_band]]
}
if {$trimmed eq ""} {
    append text [rst::paragraph {No band was chosen at 27 C, because the tt run failed or did not
cover 4.87 GHz, so the hold has no result.}]
    lappend failures [list "temperature hold" [list "no band chosen at 27 C"]]
} else {
    append text [rst::paragraph "The chip is trimmed at tt, 1.2 V and 27 C on the model. We use the
simple band choice rather than the trim search of trim/search.tcl, since
the model only knows current code 8. The band whose 4.87 GHz tune voltage
is nearest 0.6 V is chosen, here band $trimmed. The chip then keeps band
$trimmed and current code 8 while the temperature moves, and the table
gives the tune voltage that the loop needs for 4.87 GHz. The model is
extracted again at every temperature, so the bias, the DAC current and
the varactor curves all follow it."]
    set rows {}
    set missed 0
    foreach entry $hold_names {
        lassign $entry temp name
        set run [dict get $runs $name]
        if {[dict get $run failed]} {
            lappend rows [list "$temp C" build/records/$name $trimmed 8 "failed"]
            continue
        }
        set lock [lock_text $run $trimmed]
        if {[string match missed* $lock]} {
            set missed 1
        }
        lappend rows [list "$temp C" build/records/$name $trimmed 8 $lock]
    }
    append text [rst::table {Temperature Run Band {Current code} {Tune voltage at 4.87 GHz}} $rows]
    if {$missed} {
        append text [rst::paragraph {At least one temperature leaves 4.87 GHz outside 0.2 to 1.0 V in the
trimmed band, so that chip would need a new band trim there.}]
    } else {
        append text [rst::paragraph {Every temperature that ran keeps 4.87 GHz inside 0.2 to 1.0 V in the
trimmed band.}]
    }
}

# model against the transistors at tt
append text [rst::heading "Model against the transistors at tt" -]
set compared 0
if {[dict exists $runs tt] && ![dict get $runs tt failed] && [file readable $transistor_curves]} {
    set curves [read_curves $transistor_curves]
    set rows {}
    set differences {}
    set shift ""
    set complete 1
    foreach band $bands {
        if {![dict exists $curves $band]} {
            set complete 0
            break
        }
        set pairs [dict get $curves $band]
        set row [list $band]
        foreach {suffix tune} $marks {
            set found ""
            foreach pair $pairs {
                if {abs([lindex $pair 0] - $tune) < 1e-6} {
                    set found [lindex $pair 1]
                }
            }
            if {![rst::finite $found]} {
                set complete 0
                break
            }
            set model [dict get $runs tt figures band${band}_f${suffix}_mhz]
            set difference [expr {($model - $found) / $found * 100}]
            lappend differences $difference
            lappend row [format %+.2f $difference]
        }
        lappend row [lock_text [dict get $runs tt] $band]
        set lock [crossing $pairs $target_mhz]
        lappend row [expr {$lock eq "" ? "outside" : "[format %.2f $lock] V"}]
        lappend rows $row
        if {$band == $trimmed && $lock ne "" && [dict exists $runs tt figures band${band}_lock_v]} {
            set shift [expr {[dict get $runs tt figures band${band}_lock_v] - $lock}]
        }
    }
    if {$complete} {
        set compared 1
        append text [rst::paragraph "The transistor curves come from the curves bench of ``make plots``
($transistor_curves), at tt and current code 8 in steps of 0.2 V. The
difference is the model's frequency less the transistors', over the
transistors'. The last column interpolates the transistor curve over its
coarser steps, so it is good to about 0.01 V."]
        append text [rst::table {Band {0.2 V (%)} {0.6 V (%)} {1.0 V (%)} {4.87 GHz, model} {4.87 GHz, transistors}} $rows]
        set summary "At tt the difference lies between [format %+.2f [tcl::mathfunc::min {*}$differences]]%
and [format %+.2f [tcl::mathfunc::max {*}$differences]]% over the tune range."
        if {$shift ne ""} {
            set side [expr {$shift < 0 ? "below" : "above"}]
            append summary " In band $trimmed this puts the model's tune voltage at 4.87 GHz
[format %.2f [expr {abs($shift)}]] V $side the transistors', and the tune voltages of the
other runs should be read with an offset of that order."
        }
        append text [rst::paragraph $summary]
    }
}
if {!$compared} {
    append text [rst::paragraph "The comparison did not run, because the tt run failed or the
transistor curves ($transistor_curves) are missing or incomplete."]
    lappend failures [list "comparison at tt" [list "no complete tt run or transistor curves at $transistor_curves"]]
}

# failures and runs
append text [rst::heading "Failed runs" -]
append text [rst::failures $failures "Every run finished and printed all of its figures."]

append text [rst::heading "Runs" -]
set rows {}
set cpu_total 0.0
dict for {name run} $runs {
    lassign [rst::times [dict get $run seconds]] wall cpu cpu_seconds
    set cpu_total [expr {$cpu_total + $cpu_seconds}]
    lappend rows [list build/records/$name [dict get $run corner] [dict get $run process] "[dict get $run vdd] V" \
        "[dict get $run temp] C" $wall $cpu [expr {[dict get $run failed] ? "failed" : "finished"}]]
}
append text "The runs took [format %.1f [expr {$cpu_total / 60}]] CPU minutes in all.\n\n"
append text [rst::table {Run Corner Process Supply Temperature {Wall (s)} {CPU (s)} Result} $rows]

rst::write $output $text
puts "$output: [dict size $runs] runs, [llength $failures] failures"
exit [expr {[llength $failures] ? 1 : 0}]
