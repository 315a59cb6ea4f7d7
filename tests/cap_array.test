package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require pastrel

set work [file join $root build tests cap_array]
file delete -force $work
file mkdir $work

# Every refusal names the cell after the generator, here the name key or the
# default of the array's size. The name is checked here and cut, so that the
# cases below read the rest of the message.
proc refused {parameters} {
    set name cap_array
    if {![catch {dict exists $parameters name} named] && $named} {
        set name [dict get $parameters name]
    } elseif {![catch {list [dict get $parameters rows] [dict get $parameters columns]} size]
              && [string is integer -strict [lindex $size 0]] && [string is integer -strict [lindex $size 1]]} {
        set name cap_array_[join $size x]
    }
    set failed [catch {pastrel::cap_array $parameters} message]
    set prefix "cap_array: cell $name: "
    if {[string first $prefix $message] == 0} {
        set message "cap_array: [string range $message [string length $prefix] end]"
    }
    return [list $failed $message [cellname list exists $name]]
}

proc accepted {parameters} {
    set checked [pastrel::cap_array_check $parameters]
    return [dict remove $checked plan groups name]
}

# Ports of the edit cell in their order
proc ports {} {
    set names {}
    for {set index [port first]} {$index >= 0 && $index <= [port last]} {incr index} {
        lappend names [port $index name]
    }
    return $names
}

proc drc_errors {name} {
    load $name
    select top cell
    drc check
    drc catchup
    return [drc list count total]
}

# Extracts a drawn cell in the scratch directory. Returns the ports of its
# subcircuit and, flat, the number of MiM devices on each top-plate net,
# with the shorted ones (top on BOT) counted as dummy.
proc extracted {name} {
    global work
    set here [pwd]
    cd $work
    load $name
    select top cell
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice -o $name.flat.spice
    ext2spice hierarchy on
    ext2spice -o $name.spice
    cd $here

    set handle [open [file join $work $name.spice]]
    set text [read $handle]
    close $handle
    regexp -line "^\\.subckt $name (.*)\$" $text -> subckt_ports

    set counts {}
    set handle [open [file join $work $name.flat.spice]]
    foreach line [split [read $handle] \n] {
        if {[lindex $line 3] ne "sky130_fd_pr__cap_mim_m3_1"} {
            continue
        }
        lassign $line -> top bottom
        set key [expr {$top eq "BOT" ? "dummy" : "$top/$bottom"}]
        dict incr counts $key
    }
    close $handle
    return [list [string trim $subckt_ports] [lsort -stride 2 $counts]]
}

# NOT A DICT, KEYS

test refuse-list {parameters that are not a dict are refused} {
    refused {rows}
} {1 {cap_array: parameters must be a dict, got 'rows'} 0}

test refuse-key {an unknown parameter is refused} {
    refused {rows 2 columns 2 w 20 l 20 pattern {AB BA} ratio 3 name refused_key}
} {1 {cap_array: unknown parameter 'ratio' (known: rows columns w l pattern dummies ring name)} 0}

foreach key {rows columns w l pattern} {
    test refuse-missing-$key "a missing $key is refused" {
        refused [dict remove {rows 2 columns 2 w 20 l 20 pattern {AB BA} name refused_missing} $key]
    } [list 1 "cap_array: parameter $key is required" 0]
}

# ARRAY SIZE

foreach {key value} {rows 1 rows 5 columns 1 columns 5 rows 2.5 columns two rows {}} {
    test refuse-$key-$value "$key '$value' is refused" {
        refused [dict replace {rows 2 columns 2 w 20 l 20 pattern {AB BA} name refused_size} $key $value]
    } [list 1 "cap_array: $key must be an integer from 2 to 4, got '$value'" 0]
}

test accept-size-limits {2 and 4 rows and columns are accepted} {
    list [accepted {rows 2 columns 4 w 20 l 20 pattern {ABAB BABA}}] \
         [accepted {rows 4 columns 2 w 20 l 20 pattern {AB BA AB BA}}]
} {{rows 2 columns 4 w 20 l 20 pattern {ABAB BABA} dummies 1 ring 1} {rows 4 columns 2 w 20 l 20 pattern {AB BA AB BA} dummies 1 ring 1}}

# UNIT SIZE

foreach {key value} {w 1.995 w 30.005 l 1.99 l 30.01 w wide l {} w NaN l Inf w -20} {
    test refuse-$key-$value "$key '$value' is refused" {
        refused [dict replace {rows 2 columns 2 w 20 l 20 pattern {AB BA} name refused_unit} $key $value]
    } [list 1 "cap_array: $key must be a number from 2 to 30 um, got '$value'" 0]
}

foreach {key value} {w 20.005 l 2.015 w 20.001 l 29.995} {
    test refuse-grid-$key-$value "$key '$value', off the 10 nm grid, is refused" {
        refused [dict replace {rows 2 columns 2 w 20 l 20 pattern {AB BA} name refused_grid} $key $value]
    } [list 1 "cap_array: $key must lie on the 0.01 um grid, got '$value'" 0]
}

test accept-unit-limits {the smallest and 30 um units are accepted, written plainly} {
    list [dict get [accepted {rows 2 columns 2 w 4.50 l 30 pattern {AB BA}}] w] \
         [dict get [accepted {rows 2 columns 2 w 30.0 l 4.5 pattern {AB BA}}] w] \
         [dict get [accepted {rows 2 columns 2 w 4.51 l 29.99 pattern {AB BA}}] l] \
         [dict get [accepted {rows 2 columns 2 w 11.00 l 11 pattern {AB BA} dummies 0}] w] \
         [dict get [accepted {rows 2 columns 2 w 11 l 11 pattern {AB BA} dummies 0 ring 0}] l]
} {4.5 30 29.99 11 11}

# SMALLEST UNIT

foreach {key value settings smallest} {
    w 4.49 {dummies 1} 4.5
    l 4.49 {} 4.5
    w 2 {dummies 1} 4.5
    w 10.99 {dummies 0} 11
    l 10.99 {dummies 0 ring 0} 11
    w 4.5 {dummies 0} 11
} {
    set dummies [expr {[dict exists $settings dummies] ? [dict get $settings dummies] : 1}]
    test refuse-smallest-$key-$value-$dummies "$key '$value' with [list $settings] is refused" {
        refused [dict merge {rows 2 columns 2 w 20 l 20 pattern {AB BA} name refused_small} \
                     $settings [list $key $value]]
    } [list 1 "cap_array: $key must be at least $smallest um with dummies $dummies, got '$value'" 0]
}

# PATTERN

foreach {label pattern message} {
    rows-short {AB} {pattern must have 2 rows, got 1 in 'AB'}
    rows-long {AB BA AB} {pattern must have 2 rows, got 3 in 'AB BA AB'}
    row-short {AB B} {pattern row 'B' must be 2 capital letters}
    row-long {ABA BA} {pattern row 'ABA' must be 2 capital letters}
    one-letter {AA AA} {pattern must use exactly two letters, got 'A'}
    three-letters {AB BC} {pattern must use exactly two letters, got 'ABC'}
    lowercase {ab ba} {pattern row 'ab' must be 2 capital letters}
    digits {A1 1A} {pattern row 'A1' must be 2 capital letters}
} {
    test refuse-pattern-$label "pattern $label is refused" {
        refused [list rows 2 columns 2 w 20 l 20 pattern $pattern name refused_pattern]
    } [list 1 "cap_array: $message" 0]
}

test refuse-pattern-not-a-list {a pattern that is not a list is refused} {
    refused [list rows 2 columns 2 w 20 l 20 pattern "\{AB BA" name refused_pattern]
} [list 1 "cap_array: pattern must be a list of rows, got '\{AB BA'" 0]

# DUMMIES AND NAME

foreach value {2 yes 1.0} {
    test refuse-dummies-$value "dummies '$value' is refused" {
        refused [list rows 2 columns 2 w 20 l 20 pattern {AB BA} dummies $value name refused_dummies]
    } [list 1 "cap_array: dummies must be 0 or 1, got '$value'" 0]
}

foreach value {-1 2 none 1.0 {}} {
    test refuse-ring-$value "ring '$value' is refused" {
        refused [list rows 2 columns 2 w 20 l 20 pattern {AB BA} dummies 0 ring $value name refused_ring]
    } [list 1 "cap_array: ring must be 0 or 1, got '$value'" 0]
}

test refuse-ring-dummies {an array without its ring and with dummies is refused, with either given first} {
    list [refused {rows 2 columns 2 w 20 l 20 pattern {AB BA} ring 0 name refused_ring}] \
         [refused {rows 2 columns 2 w 20 l 20 pattern {AB BA} ring 0 dummies 1 name refused_ring}] \
         [refused {rows 2 columns 2 w 20 l 20 pattern {AB BA} dummies 1 ring 0 name refused_ring}]
} [lrepeat 3 {1 {cap_array: an array without its tap ring has no dummies, got dummies 1} 0}]

test accept-ring {ring 0 without dummies and ring 1 with or without them are accepted, 1 by default} {
    lmap parameters {
        {rows 2 columns 2 w 20 l 20 pattern {AB BA} dummies 0 ring 0}
        {rows 2 columns 2 w 20 l 20 pattern {AB BA} dummies 0 ring 1}
        {rows 2 columns 2 w 20 l 20 pattern {AB BA} dummies 1 ring 1}
        {rows 2 columns 2 w 20 l 20 pattern {AB BA} dummies 0}
    } {list [dict get [accepted $parameters] dummies] [dict get [accepted $parameters] ring]}
} {{0 0} {0 1} {1 1} {0 1}}

test refuse-name {a cell name Magic cannot file is refused} {
    refused {rows 2 columns 2 w 20 l 20 pattern {AB BA} name {two words}}
} {1 {cap_array: bad cell name 'two words'} 0}

test default-name {the name defaults to the array size} {
    dict get [pastrel::cap_array_check {rows 3 columns 4 w 20 l 20 pattern {ABAB BABA ABAB}}] name
} cap_array_3x4

# ROUTING PLAN

proc plan {pattern {w 20} {dummies 1}} {
    set rows [llength $pattern]
    set columns [string length [lindex $pattern 0]]
    set checked [pastrel::cap_array_check [list rows $rows columns $columns w $w l $w \
                                               pattern $pattern dummies $dummies]]
    return [dict get $checked plan]
}

# Whether the two groups come to the same routing length per unit
proc balanced {pattern {w 20} {dummies 1}} {
    set lengths [dict get [plan $pattern $w $dummies] lengths]
    lassign [dict values $lengths] first second
    return [expr {abs($first - $second) < 0.01}]
}

test route-nearer {the place nearer the spine is the lesser on the left and the greater on the right, in either order} {
    list [pastrel::cap_array_nearer 1 3.5 5.0] [pastrel::cap_array_nearer 1 5.0 3.5] \
         [pastrel::cap_array_nearer -1 3.5 5.0] [pastrel::cap_array_nearer -1 5.0 3.5]
} {3.5 3.5 5.0 5.0}

test route-tracks {each row's units of a group sit on one finger on that group's track next to the row} {
    set pattern {ABBA BAAB ABBA}
    set plan [plan $pattern]
    lassign [dict get $plan sides] left right
    set frame [pastrel::cap_array_frame 3 4 20 20 1]
    set checked 0
    set bad 0
    for {set row 0} {$row < 3} {incr row} {
        foreach group [list $left $right] channel [list $row [expr {$row + 1}]] \
            track {upper lower} {
            set found {}
            foreach wire [dict get $plan wires] {
                if {[dict get $wire group] eq $group && [dict get $wire channel] == $channel
                    && [dict get $wire track] eq $track} {
                    lappend found $wire
                }
            }
            incr checked
            if {[llength $found] != 1} {
                incr bad
                continue
            }
            set wire [lindex $found 0]
            foreach column [lsearch -all [split [lindex $pattern $row] ""] $group] {
                set x [expr {($column + 1) * [dict get $frame pitch_x]}]
                if {[dict get $wire x1] > $x + [dict get $frame stub_x1]
                    || [dict get $wire x2] < $x + [dict get $frame stub_x2]} {
                    incr bad
                }
            }
        }
    }
    list $checked $bad
} {6 0}

test route-one-wire-a-track {no two wires share a track} {
    set shared 0
    foreach pattern {{ABBA BAAB ABBA} {BBBB BABB BBBB BBBB} {AAAA ABAA AAAA AAAA}
                     {AB BB} {ABAB BABA}} {
        set tracks {}
        foreach wire [dict get [plan $pattern] wires] {
            set track [list [dict get $wire channel] [dict get $wire track]]
            if {$track in $tracks} {
                incr shared
            }
            lappend tracks $track
        }
    }
    set shared
} 0

test route-sides {the first letter takes the left spine unless the other way round balances better} {
    list [dict get [plan {BBBA BBBB BBBB BBBB}] sides] [dict get [plan {BBBB BABB BBBB BBBB}] sides] \
        [dict get [plan {AB BA}] sides] [dict get [plan {ABAB BABA} 27 0] sides]
} {{B A} {A B} {A B} {A B}}

test route-extension-clear {no extension runs beside the other group's wire} {
    set beside 0
    foreach pattern {{ABBA BAAB ABBA} {BBBB BABB BBBB BBBB} {AAAA ABAA AAAA AAAA}
                     {ABBB BAAB BBBA} {AB BB}} {
        set wires [dict get [plan $pattern] wires]
        foreach wire $wires {
            if {[dict get $wire side] eq "left"} {
                set from [dict get $wire base]
                set to [dict get $wire x2]
            } else {
                set from [dict get $wire x1]
                set to [dict get $wire base]
            }
            foreach other $wires {
                if {[dict get $other group] ne [dict get $wire group]
                    && [dict get $other channel] == [dict get $wire channel]
                    && min($to, [dict get $other x2]) - max($from, [dict get $other x1]) > 0} {
                    incr beside
                }
            }
        }
    }
    set beside
} 0

foreach {label pattern} {
    1to15 {BBBB BABB BBBB BBBB}
    15to1 {AAAA ABAA AAAA AAAA}
    1to15-corner {ABBB BBBB BBBB BBBB}
    15to1-corner {BAAA AAAA AAAA AAAA}
    1to8 {BBB BAB BBB}
    8to1 {AAA ABA AAA}
    1to3 {AB BB}
    3to1 {BA AA}
} {
    test balance-$label "pattern $pattern balances at 4.5, 20 and 30 um" {
        list [balanced $pattern 4.5] [balanced $pattern 20] [balanced $pattern 30]
    } {1 1 1}
}

test balance-bare {without dummies an even pattern balances} {
    list [balanced {ABAB BABA} 27 0] [balanced {AB BA} 20 0]
} {1 1}

test outer-channels {balance wires leave the ring of dummies only when the inner tracks run out} {
    set result {}
    foreach pattern {{AB BB} {BBBB BBBA BBBB BBBB}} {
        set channels [lmap wire [dict get [plan $pattern] wires] {dict get $wire channel}]
        lappend result [tcl::mathfunc::min {*}$channels] [tcl::mathfunc::max {*}$channels]
    }
    set result
} {0 2 -1 5}

# UNBALANCED PLANS

test refuse-unbalanced {a plan whose balance runs out of track is refused, naming the pattern and its routing} {
    refused {rows 4 columns 4 w 20 l 20 pattern {BBBA BBBB BBBB ABBB} name refused_balance}
} {1 {cap_array: pattern 'BBBA BBBB BBBB ABBB' cannot be balanced at w 20 l 20 with dummies 1, routing per unit A 8.70 fF against B 7.25 fF, 0.178 % of the unit against the limit of 0.05 %} 0}

test refuse-unbalanced-bare {the same holds without dummies} {
    lrange [refused {rows 4 columns 4 w 11 l 11 pattern {BBBA BBBB BBBB BBBA} dummies 0 name refused_balance}] 0 0
} 1

test unbalanced-plan {the refused plan is still routed, so the weights fit can draw it} {
    expr {[dict get [plan {BBBA BBBB BBBB ABBB}] residual] > 1.0}
} 1

# Common-centroid patterns whose plans stay a fraction of a fF per unit
# apart, which holds the ratio row, must be drawn.
set common_centroid {
    {ABAB BABA ABAB BABA} 11 0
    {ABBA BAAB BAAB ABBA} 11 0
    {ABAB BABA ABAB BABA} 30 0
    {ABBA BAAB BAAB ABBA} 30 0
    {AAA BAB AAA} 20 1
}

test accept-common-centroid {the generator accepts the common-centroid patterns that hold the ratio row} {
    set refusals {}
    foreach {pattern w dummies} $common_centroid {
        set parameters [list rows [llength $pattern] columns [string length [lindex $pattern 0]] \
                            w $w l $w pattern $pattern dummies $dummies]
        if {[catch {pastrel::cap_array_balanced [pastrel::cap_array_check $parameters]} message]} {
            lappend refusals $message
        }
    }
    set refusals
} {}

proc balance_decision {residual {w 20} {l 20} {dummies 1}} {
    set checked [dict create pattern {AB BA} w $w l $l dummies $dummies \
                     plan [dict create residual $residual lengths {A 1.00 B 1.41}]]
    list [catch {pastrel::cap_array_balanced $checked} message] $message
}

# The card's unit at 20 x 20 um is 812.045 fF, so the limits come to
# 0.406 fF with dummies and 2.030 fF without; at 4.5 x 30 um it is
# 280.395 fF and the limit with dummies 0.140 fF.
test balance-limit {a residual just under the limit's share of the unit passes and one just over it is refused, with dummies and without} {
    list [balance_decision 0.4056] [balance_decision 0.4064] \
        [lindex [balance_decision 2.0280 20 20 0] 0] [lindex [balance_decision 2.0322 20 20 0] 0] \
        [lindex [balance_decision 0.1400 4.5 30] 0] [lindex [balance_decision 0.1404 4.5 30] 0]
} {{0 {}} {1 {cap_array: pattern 'AB BA' cannot be balanced at w 20 l 20 with dummies 1, routing per unit A 1.00 fF against B 1.41 fF, 0.050 % of the unit against the limit of 0.05 %}} 0 1 0 1}

test balance-unit {the card's unit is 2 fF per um2 of w and l each grown by 0.15 um} {
    list [format %.3f [pastrel::cap_array_unit 20 20]] [format %.3f [pastrel::cap_array_unit 4.5 30]] \
        [format %.3f [pastrel::cap_array_unit 30 4.5]]
} {812.045 280.395 280.395}

test balance-garbled {a checked array without a plan, a residual, a size or a known dummies value fails} {
    list [catch {pastrel::cap_array_balanced {pattern {AB BA} w 20 l 20 dummies 1}}] \
         [catch {pastrel::cap_array_balanced {plan {lengths {A 1 B 1}}}}] \
         [catch {pastrel::cap_array_balanced {plan {residual wide lengths {A 1 B 1}}}}] \
         [catch {pastrel::cap_array_balanced {pattern {AB BA} w wide l 20 dummies 1 plan {residual 0.1 lengths {A 1 B 1}}}}] \
         [catch {pastrel::cap_array_balanced {pattern {AB BA} w 20 l 20 dummies 2 plan {residual 0.1 lengths {A 1 B 1}}}}]
} {1 1 1 1 1}

test route-ring {the routing plan does not depend on the ring} {
    lmap pattern {{ABAB BABA} {AB BB} {BBBB BABB BBBB BBBB}} {
        set parameters [list rows [llength $pattern] columns [string length [lindex $pattern 0]] \
                            w 20 l 20 pattern $pattern dummies 0]
        expr {[dict get [pastrel::cap_array_check [dict replace $parameters ring 0]] plan]
              eq [dict get [pastrel::cap_array_check [dict replace $parameters ring 1]] plan]}
    }
} {1 1 1}

# DRAWN ARRAYS

foreach {name parameters instances groups} {
    cap_test_2x2 {rows 2 columns 2 w 20 l 20 pattern {AB BB}} 16 {A 1 B 3 dummy 12}
    cap_test_3x3 {rows 3 columns 3 w 10 l 10 pattern {BBB BAB BBB}} 25 {A 1 B 8 dummy 16}
    cap_test_hold {rows 2 columns 4 w 27 l 27 pattern {ABAB BABA}} 24 {A 4 B 4 dummy 16}
    cap_test_bare {rows 2 columns 2 w 20 l 20 pattern {AB BA} dummies 0} 4 {A 2 B 2}
    cap_test_limits {rows 2 columns 3 w 30 l 4.5 pattern {XYX YYY}} 20 {X 2 Y 4 dummy 14}
    cap_test_narrow {rows 4 columns 2 w 4.5 l 30 pattern {PQ QP QP PQ}} 24 {P 4 Q 4 dummy 16}
    cap_test_1to15 {rows 4 columns 4 w 20 l 20 pattern {BBBB BABB BBBB BBBB}} 36 {A 1 B 15 dummy 20}
    cap_test_15to1 {rows 4 columns 4 w 20 l 20 pattern {AAAA ABAA AAAA AAAA}} 36 {A 15 B 1 dummy 20}
    cap_test_ringless {rows 2 columns 4 w 27 l 27 pattern {ABAB BABA} dummies 0 ring 0} 8 {A 4 B 4}
    cap_test_ringless_2x2 {rows 2 columns 2 w 20 l 20 pattern {AB BB} dummies 0 ring 0} 4 {A 1 B 3}
} {
    set ports [concat [lsort -unique [split [join [dict get $parameters pattern] ""] ""]] BOT]
    if {![dict exists $parameters ring] || [dict get $parameters ring]} {
        lappend ports VSS
    }
    set devices {}
    foreach {group count} $groups {
        dict set devices [expr {$group eq "dummy" ? $group : "$group/BOT"}] $count
    }

    test drawn-$name "$name is drawn with its units and ports" {
        pastrel::cap_array [dict replace $parameters name $name]
        set kit [cellname list children $name]
        list [llength [instance list children]] [llength $kit] \
            [string match sky130_fd_pr__cap_mim_m3_1_* $kit] [ports]
    } [list $instances 1 1 $ports]

    test drc-$name "$name is clean in Magic" {
        drc_errors $name
    } 0

    test extract-$name "$name extracts with each group on its own port" {
        extracted $name
    } [list [join $ports] [lsort -stride 2 $devices]]
}

test properties {parameters and centroids are recorded} {
    list [cellname property cap_test_2x2 parameters] [cellname property cap_test_2x2 centroids] \
         [cellname property cap_test_hold centroids]
} {{rows 2 columns 2 w 20 l 20 pattern {AB BB} dummies 1 ring 1} {A {1 0 0} B {3 0.667 0.667}} {A {4 1.5 0.5} B {4 1.5 0.5}}}

test property-ring {a ringless array records ring 0} {
    dict get [cellname property cap_test_ringless parameters] ring
} 0

test property-routing {the per-unit routing lengths are recorded and agree} {
    set result {}
    foreach name {cap_test_2x2 cap_test_hold cap_test_1to15 cap_test_15to1} {
        lassign [cellname property $name routing] first a second b
        lappend result [list $first $second] [expr {$a == $b && $a > 0}]
    }
    set result
} {{A B} 1 {A B} 1 {A B} 1 {A B} 1}

# Extracts the flattened cell with every coupling capacitance kept and
# returns the routing capacitance per unit of each group into BOT in fF.
proc routing_capacitance {name counts} {
    global work
    set here [pwd]
    cd $work
    load $name
    select top cell
    flatten ${name}_flat
    load ${name}_flat
    select top cell
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice -o ${name}_flat.spice
    cd $here

    set scale {f 1.0 p 1000.0 a 0.001}
    set totals {}
    set handle [open [file join $work ${name}_flat.spice]]
    foreach line [split [read $handle] \n] {
        if {![regexp {^C\S+ (\S+) (\S+) ([0-9.e+-]+)([fpa])} $line -> first second value unit]} {
            continue
        }
        if {$first eq "BOT"} {
            set node $second
        } elseif {$second eq "BOT"} {
            set node $first
        } else {
            continue
        }
        if {![dict exists $totals $node]} {
            dict set totals $node 0.0
        }
        dict set totals $node [expr {[dict get $totals $node] + $value * [dict get $scale $unit]}]
    }
    close $handle
    set result {}
    dict for {group count} $counts {
        if {![dict exists $totals $group]} {
            error "$name: no capacitance from $group into BOT"
        }
        lappend result $group [expr {[dict get $totals $group] / $count}]
    }
    return $result
}

# 0.5 fF is 0.06 % of a 20 um unit.
foreach {name counts} {
    cap_test_2x2 {A 1 B 3}
    cap_test_1to15 {A 1 B 15}
    cap_test_15to1 {A 15 B 1}
} {
    test balance-extracted-$name "$name has the same routing capacitance per unit in both groups" {
        lassign [routing_capacitance $name $counts] -> a -> b
        expr {abs($a - $b) < 0.5 ? "within" : "A $a B $b fF"}
    } within
}

# LAYERS

# Sorted layers that carry paint in a cell and its subcells, from a flat copy
set painted {
    proc painted_layers {name} {
        load $name
        select top cell
        expand
        flatten ${name}_painted
        load ${name}_painted
        select top cell
        select area
        set layers [lsort -unique [lindex [what -list] 0]]
        select clear
        return $layers
    }
}
eval $painted

# The built GDS is read in a Magic of its own, because the kit's unit cells
# are named after their size and would clash with those drawn here.
proc built_layers {name} {
    global root work painted env
    set kit sky130A
    if {[info exists env(PDK)]} {
        set kit $env(PDK)
    }
    set rc [file join $env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]
    set path [file join $root build gds $name.gds]
    set script [file join $work layers_$name.tcl]
    set handle [open $script w]
    puts $handle $painted
    puts $handle [list set name $name]
    puts $handle [list set path $path]
    puts $handle {
        if {[catch {
            if {![file exists $path]} {
                error "no built layout $path"
            }
            gds read $path
            puts "layers: [painted_layers $name]"
        } message]} {
            puts "layers failed: $message"
        }
        quit -noprompt
    }
    close $handle
    set here [pwd]
    cd $work
    catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null} output
    cd $here
    if {![regexp -line {^layers: (.*)$} $output -> layers]} {
        return "no layer list: [lindex [regexp -inline -line {^layers failed: .*$} $output] 0]"
    }
    return $layers
}

set ringless_layers {metal3 metal4 mimcap mimcapcontact via3}

test layers-drawn-ringless {a ringless array drawn here paints only metal3, metal4, via3 and the kit's MiM layers} {
    painted_layers cap_test_ringless
} $ringless_layers

test layers-built-ringless {the built cap_hold_ringless paints only metal3, metal4, via3 and the kit's MiM layers} {
    built_layers cap_hold_ringless
} $ringless_layers

test layers-built-ring {the same listing finds the tap ring of the built cap_hold} {
    lmap layer [built_layers cap_hold] {if {$layer in $ringless_layers} continue; set layer}
} {locali metal1 psubdiff psubdiffcont pwell viali}

test layers-built-missing {a layout that was never built gives no layer list} {
    string match "no layer list: layers failed: no built layout *" [built_layers cap_never_built]
} 1

test refusal-names-cell {a refusal names the generator, the cell and the value} {
    list [catch {pastrel::cap_array {rows 2 columns 2 w 30.01 l 20 pattern {AB BA} name cap_named}} message] $message
} {1 {cap_array: cell cap_named: w must be a number from 2 to 30 um, got '30.01'}}

test refusal-names-default {without a name key a refusal names the default cell of the array's size} {
    list [catch {pastrel::cap_array {rows 2 columns 3 w 4.49 l 20 pattern {ABB BAB}}} message] $message
} {1 {cap_array: cell cap_array_2x3: w must be at least 4.5 um with dummies 1, got '4.49'}}

test refusal-names-unbalanced {the balance refusal names its cell} {
    list [catch {pastrel::cap_array {rows 4 columns 4 w 20 l 20 pattern {BBBA BBBB BBBB ABBB} name cap_unbalanced}} message] $message
} {1 {cap_array: cell cap_unbalanced: pattern 'BBBA BBBB BBBB ABBB' cannot be balanced at w 20 l 20 with dummies 1, routing per unit A 8.70 fF against B 7.25 fF, 0.178 % of the unit against the limit of 0.05 %}}

test refuse-existing {a name already drawn in this session is refused} {
    list [catch {pastrel::cap_array {rows 2 columns 2 w 20 l 20 pattern {AB BA} name cap_test_2x2}} message] \
         $message
} {1 {cap_array: cell cap_test_2x2: the cell already exists in this session}}

# WRITER

# Each line of the case list goes on its own through the layout build's
# steps up to drawing and through the schematic writer, whose messages must
# agree after each one's own prefix.
test writer-agrees {the schematic writer refuses exactly the arrays of the case list that the generator refuses, in the same words} {
    set handle [open [file join $root tests cases cells_cap_limits.txt]]
    set lines [split [read $handle] \n]
    close $handle
    set counts {accepted 0 refused 0}
    set disagreements {}
    set list_path [file join $work cap_one.txt]
    foreach line $lines {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set cell [lindex $line 0]
        set parameters [dict replace [dict remove [lrange $line 1 end] generator] name $cell]
        set layout [catch {pastrel::cap_array_balanced [pastrel::cap_array_check $parameters]} message]
        set handle [open $list_path w]
        puts $handle $line
        close $handle
        set schematic [catch {
            exec tclsh [file join $root schematic primitives.tcl] $list_path $work 2>@1
        } output]
        set written [regsub {^primitives: [^:]+: } [lindex [split $output \n] 0] {}]
        if {$layout != $schematic || ($layout && [regsub {^cap_array: } $message {}] ne $written)} {
            lappend disagreements $cell
        }
        dict incr counts [expr {$layout ? "refused" : "accepted"}]
    }
    list $counts $disagreements
} {{accepted 13 refused 38} {}}

# The writer plans the routing from its own copy of the geometry and the
# weights, which must stay the generator's.
namespace eval writer {
    source [file join $::root schematic balance.tcl]
}

test writer-weights {the writer's weights, card unit, balance limits, top-plate inset and bridge are the generator's} {
    list [expr {$writer::balance::weights eq $pastrel::cap_weights}] \
        [expr {$writer::balance::unit eq $pastrel::cap_unit}] \
        [expr {$writer::balance::limit eq $pastrel::cap_balance_limit}] \
        [expr {[dict get $writer::balance::top inset] == $pastrel::cap_top_inset}] \
        [expr {$writer::balance::bridge == $pastrel::cap_bridge}]
} {1 1 1 1 1}

test writer-accepts-common-centroid {the writer accepts the same common-centroid patterns} {
    set refusals {}
    foreach {pattern w dummies} $common_centroid {
        if {[catch {writer::balance::check cap_centroid $pattern {A B} $w $w $dummies} message]} {
            lappend refusals $message
        }
    }
    set refusals
} {}

test writer-geometry {the writer's frame of an array is the generator's} {
    set differences {}
    foreach {rows columns w l dummies} {2 2 20 20 1  4 3 4.5 30 1  3 4 11 17.31 0} {
        set frame [pastrel::cap_array_frame $rows $columns $w $l $dummies]
        set geometry [writer::balance::geometry $rows $columns $w $l $dummies]
        foreach {key name} {pitch_x across plate_y height pitch_y up channel channel grid_rows total_rows
                            grid_columns total_columns array_x width stub_x1 stub_left stub_x2 stub_right
                            top_x2 top_right left_x1 outer_left left_x2 inner_left right_x1 inner_right
                            right_x2 outer_right upper_track upper_offset lower_track lower_offset
                            w w l l} {
            if {[dict get $frame $key] != [dict get $geometry $name]} {
                lappend differences "$rows x $columns: $key [dict get $frame $key], $name [dict get $geometry $name]"
            }
        }
    }
    set differences
} {}

# Every term of the cost, bridges and spines beside channels among them,
# counts in both copies; unbalanced plans keep their whole difference.
test writer-cost {the writer's wiring per unit is the generator's, balanced or not, with dummies and without} {
    set differences {}
    foreach {pattern w dummies} {{AB BB} 4.5 1  {BB BB AA BB} 4.5 1  {BBBA BBBB BBBB ABBB} 20 1
                                 {BAAA AAAA AAAA BAAA} 11 0  {BBAB BBBB BBBB BABB} 30 0} {
        set rows [llength $pattern]
        set columns [string length [lindex $pattern 0]]
        set plan [dict get [pastrel::cap_array_check [list rows $rows columns $columns w $w l $w \
                                                           pattern $pattern dummies $dummies]] plan]
        set geometry [writer::balance::geometry $rows $columns $w $w $dummies]
        set written [writer::balance::better [writer::balance::route $geometry $pattern A B] \
                         [writer::balance::route $geometry $pattern B A]]
        foreach group {A B} {
            set layout [format %.9f [dict get $plan lengths $group]]
            set writer [format %.9f [dict get $written per_unit $group]]
            if {$layout ne $writer} {
                lappend differences "$pattern $group: $layout against $writer"
            }
        }
    }
    set differences
} {}

set failed $::tcltest::numTests(Failed)
cleanupTests
quit [expr {$failed > 0}] -noprompt
