# Hierarchical netlist of the drawn macro from its flat extraction
#
#   tclsh views/hier_macro.tcl ?-abs FF? ?-rel FRACTION? FLAT.spice SCHEMATIC.spice BLOCKDIR > HIER.spice
#
# FLAT.spice is signoff's flat, capacitance-only extraction of the macro
# (build/extracted/vco_macro.spice): schematic port order, an inner net of
# an instance named INSTANCE_NET in lower case, unmatched nets named by
# place (net_X_Y). SCHEMATIC.spice holds the macro's .subckt, made of
# instance lines only (cells/vco_macro.spice). BLOCKDIR holds each block's
# own extraction with its fingers merged, BLOCK.merged.spice.
#
# The output holds each block's .subckt verbatim from its merged file, and
# the macro's .subckt with the schematic's ports and instance lines and the
# top's own wiring capacitors. A top net is a macro port or a net on an
# instance line; any other net is inner to one instance. For top nets a
# and b
#
#   C_top(a, b) = C_flat(a, b) - sum over instances of the block's own C
#                 between the ports that the instance puts on a and b
#
# and for a top net t and an instance I, whose inner nodes a hierarchical
# netlist can't reach,
#
#   X(t, I) = C_flat(t, inner nodes of I) - C_block(ports of I on t, its inner nodes)
#
# which is added to t's capacitance to the ground net (vss). Only these sums
# are needed, so inner nodes are never matched one to one; an inner node is
# only assigned to its instance, for the printed split: by name
# (INSTANCE_NET), else through the devices that join it to named ones, else
# by the kinds of device on it (the one instance whose block has all of
# them). A node that none of these places is counted as unplaced; its
# capacitance to top nets still goes to vss. Differences among inner nodes
# are not written, only printed.
#
# Negative differences: Magic's values for the same pair differ a little
# between the block alone and the assembly (rounding, and the top wiring
# shielding a block's own fields). The written value of a pair (for a
# net's pair with vss, after its X sums are added) that is below zero by at
# most max(ABS fF, REL x the blocks' own capacitance of that pair) is not
# written (taken as zero) and its amount is printed; one below that fails.
# Defaults: ABS 0.01 fF, REL 0.01. For a net's pair with vss the blocks'
# own capacitance counts their capacitance from that net to their inner
# nodes too, since the written value is the difference of both. A
# difference of either sign within 1e-5 of the blocks' own value is the
# rounding of Magic's six digits and is taken as zero.
#
# So, flattened again, the output holds the flat extraction's capacitance
# on every top net but vss, less any small negative left out; vss gains
# the other nets' X sums and loses its own X sums (vss to inner nodes),
# which can't be written.
#
# The substrate: signoff names it after the port whose taps reach it (vss
# in every block and in the macro) and calls an untapped one
# untied_substrate, with a 1 mohm Rsubstrate to node 0; floating metal gets
# an Rfloat of 1e15 ohm to node 0. Rfloat and Rsubstrate lines are read and
# left out (a block's own stay in its verbatim copy); an untied_substrate
# in the macro fails, since the blocks' substrate is vss. Node 0 (and gnd),
# if a capacitor ever reaches it, is a top net written as it is.
#
# The devices are checked too: the flat extraction's, with every inner node
# taken as one wildcard and fingers counted, must be the blocks' own under
# the instances' port maps (model, sizes, terminals, number of fingers).
#
# Printed on stderr: each instance's inner nodes and how they were placed,
# the wiring of each top net (flat total minus the blocks' own totals on
# it), outp minus outn, the X sums per net and instance, the inner
# differences, and what was dropped as a small negative.

set abs_tolerance 0.01e-15
set rounding 1e-5
set rel_tolerance 0.01
set ground vss

proc fail {message} {
    puts stderr "hier_macro: $message"
    exit 1
}

proc usage {} {
    puts stderr "usage: tclsh hier_macro.tcl ?-abs FF? ?-rel FRACTION? FLAT.spice SCHEMATIC.spice BLOCKDIR"
    exit 2
}

proc femto {farads} {
    return [format %.4f [expr {$farads * 1e15}]]
}

# A SPICE number with an optional scale suffix, or fail
proc number {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> mantissa suffix]} {
        fail "$where: can't read the value '$text'"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# The file's lines as {number text}, continuation lines joined
proc cards {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "can't read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                fail "$path:$number: a continuation line with nothing to continue"
            }
            lassign [lindex $cards end] first previous
            lset cards end [list $first "$previous [string range $line 1 end]"]
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# An extracted netlist: {name {ports caps devices raw}}, names in lower
# case. caps is a list of {a b farads}, devices of {name nodes model
# params}, raw the subcircuit's lines as written.
proc extracted {path} {
    set circuits [dict create]
    set inside ""
    set raw [split [read [set handle [open $path]]] \n]
    close $handle
    foreach card [cards $path] {
        lassign $card number line
        set where "$path:$number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside ne ""} {
                fail "$where: .subckt inside .subckt $inside"
            }
            if {[llength $words] < 2} {
                fail "$where: can't read '$line'"
            }
            set inside [string tolower [lindex $words 1]]
            if {[dict exists $circuits $inside]} {
                fail "$where: a second .subckt $inside"
            }
            set ports [lmap port [lrange $words 2 end] {string tolower $port}]
            if {[lsearch -glob $ports *=*] >= 0} {
                fail "$where: parameters on .subckt $inside are not handled"
            }
            dict set circuits $inside [dict create ports $ports caps {} devices {} start $number end 0]
            continue
        }
        if {$first eq ".ends"} {
            if {$inside eq ""} {
                fail "$where: .ends outside a .subckt"
            }
            dict set circuits $inside end $number
            set inside ""
            continue
        }
        if {$inside eq ""} {
            fail "$where: can't read '$line' outside a .subckt"
        }
        switch -glob -- $first {
            c* {
                if {[llength $words] != 4} {
                    fail "$where: can't read the capacitor '$line'"
                }
                lassign $words name a b value
                dict with circuits $inside {
                    lappend caps [list [string tolower $a] [string tolower $b] [number $value $where]]
                }
            }
            x* {
                set split [lsearch -glob $words *=*]
                if {$split < 0} {
                    set split [llength $words]
                }
                if {$split < 4 || [lsearch -glob -not [lrange $words $split end] *=*] >= 0} {
                    fail "$where: can't read the device '$line'"
                }
                set nodes [lmap node [lrange $words 1 $split-2] {string tolower $node}]
                set model [string tolower [lindex $words $split-1]]
                set params {}
                foreach word [lrange $words $split end] {
                    lassign [split $word =] key value
                    lappend params [string tolower $key] $value
                }
                dict with circuits $inside {
                    lappend devices [list [lindex $words 0] $nodes $model $params]
                }
            }
            r* {
                # Only signoff's ground ties of floating metal and an untied
                # substrate, which carry no wiring
                if {[llength $words] == 4 && [lindex $words 2] eq "0"
                    && [regexp -nocase {^r(float[0-9]+|substrate)$} [lindex $words 0]]} {
                    continue
                }
                fail "$where: the resistor '$line' is not handled: a capacitance-only extraction is expected"
            }
            default {
                fail "$where: can't read '$line'"
            }
        }
    }
    if {$inside ne ""} {
        fail "$path: .subckt $inside has no .ends"
    }
    dict for {name circuit} $circuits {
        set lines [lrange $raw [expr {[dict get $circuit start] - 1}] [expr {[dict get $circuit end] - 1}]]
        dict set circuits $name raw [join $lines \n]
    }
    return $circuits
}

# The macro's schematic: {name ports instances lines}, instances a list of
# {instance model nodes} in lower case, lines the instance lines as written
proc schematic {path} {
    set found {}
    set inside ""
    foreach card [cards $path] {
        lassign $card number line
        set where "$path:$number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$inside eq ""} {
            if {$first eq ".include" || $first eq ".inc" || $first eq ".lib"} {
                continue
            }
            if {$first ne ".subckt" || [llength $words] < 2} {
                fail "$where: can't read '$line' outside a .subckt"
            }
            if {[llength $found]} {
                fail "$where: a second .subckt; $path should hold the macro's alone"
            }
            set inside [lindex $words 1]
            set found [dict create name [string tolower $inside] title $inside spelled [lrange $words 2 end] \
                ports [lmap port [lrange $words 2 end] {string tolower $port}] instances {} lines {}]
            continue
        }
        if {$first eq ".ends"} {
            set inside ""
            continue
        }
        if {[string index $first 0] ne "x" || [llength $words] < 3 || [lsearch -glob $words *=*] >= 0} {
            fail "$where: the macro's schematic should hold instance lines without parameters alone, not '$line'"
        }
        dict lappend found instances [list [string tolower [lindex $words 0]] [string tolower [lindex $words end]] \
            [lmap node [lrange $words 1 end-1] {string tolower $node}]]
        dict lappend found lines $line
    }
    if {$inside ne ""} {
        fail "$path: .subckt $inside has no .ends"
    }
    if {![llength $found] || ![llength [dict get $found instances]]} {
        fail "$path holds no .subckt with instances"
    }
    return $found
}

# Union-find over node names
proc root {node} {
    upvar #0 parent parent
    while {[dict get $parent $node] ne $node} {
        set up [dict get $parent [dict get $parent $node]]
        dict set parent $node $up
        set node $up
    }
    return $node
}

proc join_nodes {a b} {
    upvar #0 parent parent
    set a [root $a]
    set b [root $b]
    if {$a ne $b} {
        dict set parent $a $b
    }
}

# A device's kind as the check and the placing see it: model, sizes other
# than areas and m, and terminals with every inner node as *. A
# transistor's drain and source are in name order, a resistor's ends too.
proc kind {device mapped} {
    lassign $device name nodes model params
    set terminals [lmap node $nodes {
        expr {[dict exists $mapped $node] ? [dict get $mapped $node] : "*"}
    }]
    if {[string match *fet* $model] && [llength $terminals] == 4} {
        lassign $terminals drain gate source bulk
        if {[string compare $drain $source] > 0} {
            set terminals [list $source $gate $drain $bulk]
        }
    } elseif {[string match *res* $model] && [llength $terminals] >= 2} {
        set terminals [concat [lsort [lrange $terminals 0 1]] [lrange $terminals 2 end]]
    }
    set sizes {}
    foreach {key value} $params {
        if {$key ni {ad as pd ps m}} {
            lappend sizes "$key=$value"
        }
    }
    return "$model [join $terminals] [join [lsort $sizes]]"
}

proc fingers {device where} {
    set params [lindex $device 3]
    return [expr {[dict exists $params m] ? [number [dict get $params m] $where] : 1}]
}

# A transistor with every terminal on one net, which the merge leaves out
proc dummy {device} {
    lassign $device name nodes model
    return [expr {[string match *fet* $model] && [llength [lsort -unique $nodes]] == 1}]
}

proc pair {a b} {
    return [expr {[string compare $a $b] <= 0 ? [list $a $b] : [list $b $a]}]
}

proc add {dictName key value} {
    upvar 1 $dictName table
    dict set table $key [expr {([dict exists $table $key] ? [dict get $table $key] : 0.0) + $value}]
}

proc get {table key} {
    return [expr {[dict exists $table $key] ? [dict get $table $key] : 0.0}]
}

# Arguments
set rest $argv
while {[string index [lindex $rest 0] 0] eq "-"} {
    set rest [lassign $rest option value]
    switch -- $option {
        -abs {set abs_tolerance [expr {[number $value "-abs"] * 1e-15}]}
        -rel {set rel_tolerance [number $value "-rel"]}
        default usage
    }
}
if {[llength $rest] != 3} {
    usage
}
lassign $rest flat_path schematic_path block_dir
if {![file isdirectory $block_dir]} {
    fail "$block_dir, where the blocks' extractions should be, is no directory"
}

set macro [schematic $schematic_path]
set name [dict get $macro name]
set ports [dict get $macro ports]
set instances [dict get $macro instances]
set shown [dict create ? ?]
foreach line [dict get $macro lines] {
    dict set shown [string tolower [lindex $line 0]] [lindex $line 0]
}
if {$ground ni $ports} {
    fail "$schematic_path: the macro has no port $ground, the ground that inner capacitance goes to"
}

# Top nets: the ports and every net on an instance line
set top [dict create]
foreach port $ports {
    dict set top $port 1
}
foreach instance $instances {
    foreach node [lindex $instance 2] {
        dict set top $node 1
    }
}

# The blocks' own extractions, each file read once
set blocks [dict create]
set files [dict create]
foreach instance $instances {
    lassign $instance inst model nodes
    if {[dict exists $blocks $model]} {
        continue
    }
    set path [file join $block_dir $model.merged.spice]
    if {![file exists $path]} {
        fail "no extraction of $model for [dict get $shown $inst]: $path is missing"
    }
    set circuits [extracted $path]
    if {![dict exists $circuits $model]} {
        fail "$path holds no .subckt $model (it holds [join [dict keys $circuits] {, }])"
    }
    dict set blocks $model [dict get $circuits $model]
    dict set files $model $path
}
foreach instance $instances {
    lassign $instance inst model nodes
    set count [llength [dict get $blocks $model ports]]
    if {$count != [llength $nodes]} {
        fail "[dict get $shown $inst] puts [llength $nodes] nets on $model, whose extraction has $count ports"
    }
}

# The flat extraction
set circuits [extracted $flat_path]
if {![dict exists $circuits $name]} {
    fail "$flat_path holds no .subckt $name"
}
set flat [dict get $circuits $name]
if {[dict get $flat ports] ne $ports} {
    fail "$flat_path: .subckt $name has the ports [dict get $flat ports], the schematic [join $ports]"
}
foreach device [dict get $flat devices] {
    if {[dict exists $blocks [lindex $device 2]]} {
        fail "$flat_path: [lindex $device 0] is an instance of [lindex $device 2]; a flat extraction is expected"
    }
}
set flat_nodes [dict create]
foreach cap [dict get $flat caps] {
    dict set flat_nodes [lindex $cap 0] 1
    dict set flat_nodes [lindex $cap 1] 1
}
foreach device [dict get $flat devices] {
    foreach node [lindex $device 1] {
        dict set flat_nodes $node 1
    }
}
if {[dict exists $flat_nodes untied_substrate]} {
    fail "$flat_path: the macro's substrate is untied (untied_substrate), while each block's is $ground"
}
foreach global {0 gnd} {
    if {[dict exists $flat_nodes $global]} {
        dict set top $global 1
    }
}
foreach port $ports {
    if {![dict exists $flat_nodes $port]} {
        puts stderr "hier_macro: note: the port $port touches nothing in $flat_path"
    }
}

# Each instance's nets: port -> top net, and its block's inner nodes
set maps [dict create]
set inner [dict create]
foreach instance $instances {
    lassign $instance inst model nodes
    set block [dict get $blocks $model]
    set map [dict create]
    foreach port [dict get $block ports] node $nodes {
        dict set map $port $node
    }
    dict set maps $inst $map
    set own [dict create]
    foreach cap [dict get $block caps] {
        foreach node [lrange $cap 0 1] {
            if {![dict exists $map $node]} {
                dict set own $node 1
            }
        }
    }
    foreach device [dict get $block devices] {
        foreach node [lindex $device 1] {
            if {![dict exists $map $node]} {
                dict set own $node 1
            }
        }
    }
    dict set inner $inst [dict keys $own]
}

set topmap [dict create]
dict for {node -} $top {
    dict set topmap $node $node
}

# The devices: the flat's against the blocks' own
proc tally {tableName device mapped where} {
    upvar 1 $tableName table
    if {[dummy $device]} {
        return
    }
    set key [kind $device $mapped]
    set count [fingers $device $where]
    set params [lindex $device 3]
    set areas [expr {$count * ([get $params ad] + [get $params as])}]
    set perimeters [expr {$count * ([get $params pd] + [get $params ps])}]
    foreach value [list $count $areas $perimeters] index {0 1 2} {
        add table [list $key $index] $value
    }
}
set flat_devices [dict create]
foreach device [dict get $flat devices] {
    tally flat_devices $device $topmap $flat_path
}
set block_devices [dict create]
foreach instance $instances {
    lassign $instance inst model
    foreach device [dict get $blocks $model devices] {
        tally block_devices $device [dict get $maps $inst] [dict get $files $model]
    }
}
set differ {}
set areas_differ {}
foreach key [lsort -unique [concat [dict keys $flat_devices] [dict keys $block_devices]]] {
    lassign $key kind index
    set one [get $flat_devices $key]
    set other [get $block_devices $key]
    if {$index == 0 && $one != $other} {
        lappend differ "$kind: [expr {int($one)}] in the flat extraction, [expr {int($other)}] in the blocks"
    } elseif {$index > 0 && abs($one - $other) > 1e-3 * max(abs($one), abs($other))} {
        lappend areas_differ $kind
    }
}
if {[llength $differ]} {
    fail "the flat extraction's devices are not the blocks' (inner nodes as *): [join [lrange $differ 0 3] {; }][expr {[llength $differ] > 4 ? "; ..." : ""}]"
}
if {[llength $areas_differ]} {
    puts stderr "hier_macro: note: junction areas or perimeters differ for [llength $areas_differ] kind(s) of transistor, such as [lindex $areas_differ 0]"
}
set total_fingers 0
dict for {key count} $flat_devices {
    if {[lindex $key 1] == 0} {
        set total_fingers [expr {$total_fingers + $count}]
    }
}
puts stderr "hier_macro: devices agree: [expr {int($total_fingers)}] fingers in [llength [lsort -unique [lmap key [dict keys $flat_devices] {lindex $key 0}]]] kinds"

# Placing the flat's inner nodes: by name first
set place [dict create]
set how [dict create]
foreach instance $instances {
    lassign $instance inst model
    set missing {}
    foreach node [dict get $inner $inst] {
        set flat_name ${inst}_$node
        if {[dict exists $flat_nodes $flat_name] && ![dict exists $top $flat_name]} {
            dict set place $flat_name $inst
            add how [list $inst name] 1
        } elseif {![regexp {^(net|well)_[0-9n_]+[a-z0-9]*$} $node]} {
            lappend missing $node
        }
    }
    if {[llength $missing]} {
        fail "$flat_path lacks inner nodes of [dict get $shown $inst] ($model): [join [lrange [lsort $missing] 0 5] {, }][expr {[llength $missing] > 6 ? ", ..." : ""}], expected as ${inst}_NODE"
    }
}
dict for {node -} $flat_nodes {
    if {[dict exists $top $node] || [dict exists $place $node]} {
        continue
    }
    foreach instance $instances {
        set inst [lindex $instance 0]
        if {[string match ${inst}_* $node]} {
            dict set place $node $inst
            add how [list $inst name] 1
            puts stderr "hier_macro: note: $node is taken as [dict get $shown $inst]'s, although its block's extraction has no such node"
            break
        }
    }
}

# then through devices, which join inner nodes of one instance only
set parent [dict create]
dict for {node -} $flat_nodes {
    if {![dict exists $top $node]} {
        dict set parent $node $node
    }
}
foreach device [dict get $flat devices] {
    set inside [lmap node [lindex $device 1] {expr {[dict exists $top $node] ? [continue] : $node}}]
    foreach node [lrange $inside 1 end] {
        join_nodes [lindex $inside 0] $node
    }
}
set groups [dict create]
dict for {node -} $parent {
    dict lappend groups [root $node] $node
}
# the kinds of device that each instance's block has, its ports as top nets
set kinds [dict create]
foreach instance $instances {
    lassign $instance inst model
    set own [dict create]
    foreach device [dict get $blocks $model devices] {
        dict set own [kind $device [dict get $maps $inst]] 1
    }
    dict set kinds $inst $own
}
set touching [dict create]
foreach device [dict get $flat devices] {
    foreach node [lsort -unique [lindex $device 1]] {
        if {![dict exists $top $node]} {
            dict lappend touching [root $node] [kind $device $topmap]
        }
    }
}
set unplaced {}
dict for {group members} $groups {
    set owners [lsort -unique [lmap node $members {expr {[dict exists $place $node] ? [dict get $place $node] : [continue]}}]]
    if {[llength $owners] > 1} {
        fail "$flat_path: devices join inner nodes of [join $owners { and }]: [join [lrange [lsort $members] 0 5] {, }]"
    }
    set way devices
    if {![llength $owners] && [dict exists $touching $group]} {
        set wanted [lsort -unique [dict get $touching $group]]
        foreach instance $instances {
            set inst [lindex $instance 0]
            set own [dict get $kinds $inst]
            if {[lsearch -exact -not [lmap one $wanted {dict exists $own $one}] 1] < 0} {
                lappend owners $inst
            }
        }
        set way kinds
    }
    if {[llength $owners] != 1} {
        lappend unplaced {*}$members
        continue
    }
    foreach node $members {
        if {![dict exists $place $node]} {
            dict set place $node [lindex $owners 0]
            add how [list [lindex $owners 0] $way] 1
        }
    }
}
foreach instance $instances {
    lassign $instance inst model
    set count [llength [dict get $inner $inst]]
    set found [expr {int([get $how [list $inst name]] + [get $how [list $inst devices]] + [get $how [list $inst kinds]])}]
    if {$count && !$found} {
        fail "$flat_path holds none of the inner nodes of [dict get $shown $inst] ($model)"
    }
    puts stderr [format "hier_macro: %-10s %-12s %4d inner nodes in its extraction, %4d in the flat one (%d by name, %d through devices, %d by device kinds)%s" \
        [dict get $shown $inst] $model $count $found [expr {int([get $how [list $inst name]])}] [expr {int([get $how [list $inst devices]])}] \
        [expr {int([get $how [list $inst kinds]])}] [expr {$count != $found ? "  <- counts differ" : ""}]]
}
if {[llength $unplaced]} {
    puts stderr "hier_macro: [llength $unplaced] inner nodes of the flat extraction are in no one instance: [join [lrange [lsort $unplaced] 0 7] {, }][expr {[llength $unplaced] > 8 ? ", ..." : ""}]"
}

# The capacitors, split by what they join
set flat_pairs [dict create]
set flat_into [dict create]
set flat_inner [dict create]
set flat_total [dict create]
set cross 0.0
foreach cap [dict get $flat caps] {
    lassign $cap a b farads
    if {$a eq $b} {
        continue
    }
    set a_top [dict exists $top $a]
    set b_top [dict exists $top $b]
    if {$a_top} {add flat_total $a $farads}
    if {$b_top} {add flat_total $b $farads}
    if {$a_top && $b_top} {
        add flat_pairs [pair $a $b] $farads
    } elseif {$a_top || $b_top} {
        lassign [expr {$a_top ? [list $a $b] : [list $b $a]}] net node
        add flat_into [list $net [expr {[dict exists $place $node] ? [dict get $place $node] : "?"}]] $farads
    } else {
        set one [expr {[dict exists $place $a] ? [dict get $place $a] : "?"}]
        set other [expr {[dict exists $place $b] ? [dict get $place $b] : "?"}]
        if {$one eq $other && $one ne "?"} {
            add flat_inner $one $farads
        } else {
            set cross [expr {$cross + $farads}]
        }
    }
}
set own_pairs [dict create]
set own_into [dict create]
set own_inner [dict create]
set own_total [dict create]
foreach instance $instances {
    lassign $instance inst model
    set map [dict get $maps $inst]
    foreach cap [dict get $blocks $model caps] {
        lassign $cap a b farads
        if {$a eq $b} {
            continue
        }
        set a_port [dict exists $map $a]
        set b_port [dict exists $map $b]
        if {$a_port && $b_port} {
            set a [dict get $map $a]
            set b [dict get $map $b]
            if {$a ne $b} {
                add own_pairs [pair $a $b] $farads
                add own_total $a $farads
                add own_total $b $farads
            }
        } elseif {$a_port || $b_port} {
            set net [dict get $map [expr {$a_port ? $a : $b}]]
            add own_into [list $net $inst] $farads
            add own_total $net $farads
        } else {
            add own_inner $inst $farads
        }
    }
}

# The top's own capacitors
set values [dict create]
set reference [dict create]
foreach key [lsort -unique [concat [dict keys $flat_pairs] [dict keys $own_pairs]]] {
    dict set values $key [expr {[get $flat_pairs $key] - [get $own_pairs $key]}]
    dict set reference $key [get $own_pairs $key]
}
set into [dict create]
set into_sum [dict create]
foreach key [lsort -unique [concat [dict keys $flat_into] [dict keys $own_into]]] {
    lassign $key net inst
    set farads [expr {[get $flat_into $key] - [get $own_into $key]}]
    dict set into $key $farads
    add into_sum $net $farads
    if {$net ne $ground} {
        set key [pair $net $ground]
        add values $key $farads
        add reference $key [get $own_into [list $net $inst]]
    }
}
set written {}
set dropped [dict create]
set dropped_total 0.0
foreach key [lsort [dict keys $values]] {
    set farads [dict get $values $key]
    if {abs($farads) <= $rounding * [dict get $reference $key]} {
        continue
    }
    if {$farads > 0} {
        lappend written [list {*}$key $farads]
    } elseif {$farads < 0} {
        set limit [expr {max($abs_tolerance, $rel_tolerance * [dict get $reference $key])}]
        if {-$farads > $limit} {
            lassign $key a b
            fail [format "the flat extraction holds %s fF between %s and %s, %s fF less than the blocks' own %s fF, beyond the %s fF allowed (-abs, -rel)" \
                [femto [expr {[dict get $reference $key] + $farads}]] $a $b [femto [expr {-$farads}]] [femto [dict get $reference $key]] [femto $limit]]
        }
        foreach net $key {
            add dropped $net [expr {-$farads}]
        }
        set dropped_total [expr {$dropped_total - $farads}]
    }
}

# The hierarchical netlist
puts "* $name, hierarchical: each block as extracted alone (fingers merged), and the"
puts "* top's own wiring from the flat extraction, by views/hier_macro.tcl"
puts "* flat: $flat_path"
foreach instance $instances {
    set model [lindex $instance 1]
    if {[info exists done($model)]} {
        continue
    }
    set done($model) 1
    puts ""
    puts "* $model, from [dict get $files $model]"
    puts [dict get $blocks $model raw]
}
puts ""
puts ".subckt [dict get $macro title] [join [dict get $macro spelled]]"
foreach line [dict get $macro lines] {
    puts $line
}
set n 0
set written_total 0.0
foreach cap $written {
    lassign $cap a b farads
    puts [format "Cw%d %s %s %.6g" $n $a $b $farads]
    incr n
    set written_total [expr {$written_total + $farads}]
}
puts ".ends [dict get $macro title]"

# The report
puts stderr "hier_macro: $n top capacitors written, [femto $written_total] fF in all"
puts stderr "hier_macro: wiring per top net, fF (flat total, the blocks' own totals on it, the difference; inner: its capacitance to inner nodes beyond the blocks' own, written to $ground; dropped: small negatives not written)"
puts stderr [format "  %-10s %12s %12s %10s %10s %8s" net flat blocks wiring inner dropped]
set nets [lsort [dict keys $top]]
foreach net $nets {
    set wiring [expr {[get $flat_total $net] - [get $own_total $net]}]
    dict set wiring_of $net $wiring
    puts stderr [format "  %-10s %12s %12s %10s %10s %8s" $net [femto [get $flat_total $net]] [femto [get $own_total $net]] \
        [femto $wiring] [femto [get $into_sum $net]] [femto [get $dropped $net]]]
}
if {[dict exists $top outp] && [dict exists $top outn]} {
    puts stderr "hier_macro: outp minus outn wiring: [femto [expr {[dict get $wiring_of outp] - [dict get $wiring_of outn]}]] fF"
}
puts stderr "hier_macro: capacitance from top nets to inner nodes beyond the blocks' own, fF, by net and instance (to $ground when the net isn't $ground; $ground's own is not written)"
set columns [concat [lmap instance $instances {lindex $instance 0}] ?]
puts stderr [format "  %-10s[string repeat { %10s} [llength $columns]]" net {*}[lmap inst $columns {dict get $shown $inst}]]
foreach net $nets {
    set row [lmap inst $columns {
        if {[dict exists $into [list $net $inst]]} {femto [dict get $into [list $net $inst]]} else {string cat -}
    }]
    if {[llength [lsearch -all -exact -not $row -]]} {
        puts stderr [format "  %-10s[string repeat { %10s} [llength $columns]]" $net {*}$row]
    }
}
set inner_total 0.0
set parts {}
foreach instance $instances {
    set inst [lindex $instance 0]
    set farads [expr {[get $flat_inner $inst] - [get $own_inner $inst]}]
    set inner_total [expr {$inner_total + $farads}]
    lappend parts "[dict get $shown $inst] [femto $farads]"
}
puts stderr "hier_macro: inner-node differences not written, fF: [join $parts {, }]; [femto $inner_total] in all; between instances or unplaced nodes [femto $cross]"
puts stderr "hier_macro: small negatives not written: [femto $dropped_total] fF (limit max([femto $abs_tolerance] fF, [expr {$rel_tolerance}] x the blocks' own))"
