namespace eval pastrel {
    # Routing capacitance into BOT for the balance, in fF, for arrays with
    # dummies and without: per um of bare finger, then corrections per um of
    # finger beside its own group's top plates, the other group's and the
    # dummies', and charged to the other group for its plates beside the
    # wire (shade); per um across a free track from its own plates, the
    # other group's and the dummies'; per um beside the other group's wire
    # or its own on the other track, beside the guard ring and over the
    # bottom plate's bridges; per um of each spine, and of either spine
    # beside a channel; and per um of side of each unit in the first column (l)
    # and in the outer rows (w).
    # The block is the output of make cap-weights
    # (studies/cap_array/weights/fit.py). The routing it is fitted on
    # depends on it, so a refit moves it.
    # Arrays drawn without their ring keep the outer term fitted beside it.
    variable cap_weights {
        1 {finger 0.0999 near_own -0.0373 near_other -0.0341 near_dummy 0.0316 shade -0.0153
           far_own -0.0480 far_other -0.0340 far_dummy -0.0018 beside -0.0350 beside_own -0.0318
           outer -0.0346 bridge 0.1968 spine_left 0.1004 spine_right 0.1132 spine_open -0.1114
           edge_column 0 edge_row 0}
        0 {finger 0.0130 near_own 0.0210 near_other 0.0234 near_dummy 0 shade -0.0024
           far_own -0.0015 far_other -0.0037 far_dummy 0 beside -0.0034 beside_own -0.0048
           outer -0.0015 bridge 0.3274 spine_left 0.0318 spine_right 0.1066 spine_open -0.0346
           edge_column -0.0952 edge_row -0.0017}
    }

    # The card's unit at the typical corner, in fF per um2 of its w and l,
    # each grown by the card's perimeter term in um
    variable cap_unit {area 2.0 grow 0.15}

    # Largest routing difference per unit of a plan that counts as balanced,
    # in % of the card's unit at w and l, with dummies and without. The
    # ratio error of a plan is about its difference over the unit, so each
    # limit leaves room beside the weights' own error at the smallest unit
    # for the ratio row at ff.
    variable cap_balance_limit {1 0.05 0 0.25}
}

# ROUTING PLAN

# Channel k runs below core row k and holds two tracks: the upper one for
# the left group's row k, the lower one for the right group's row k - 1.
# Both ways round are tried and the better balanced one is kept.
proc pastrel::cap_array_plan {pattern groups w l dummies} {
    set rows [llength $pattern]
    set columns [string length [lindex $pattern 0]]
    set frame [cap_array_frame $rows $columns $w $l $dummies]
    set first [cap_array_route $pattern $groups $frame $dummies]
    set second [cap_array_route $pattern [lreverse $groups] $frame $dummies]
    if {[dict get $second residual] < [dict get $first residual] - 0.005} {
        return $second
    }
    return $first
}

# How the wires of each side run. A left wire starts at the outer edge of
# the left spine and its free end runs right, towards the far edge of the
# array, and a right wire is its mirror image. A finger ends at the stub of
# the unit furthest from its spine, on the side's own track of its row.
proc pastrel::cap_array_directions {frame} {
    dict with frame {}
    return [dict create \
        left [dict create spine $left_x1 inner $left_x2 far $array_x fixed x1 free x2 direction 1 \
                  furthest end stub $stub_x2 shift 0 track upper] \
        right [dict create spine $right_x2 inner $right_x1 far 0.0 fixed x2 free x1 direction -1 \
                   furthest 0 stub $stub_x1 shift 1 track lower]]
}

# A wire of one group from its spine to a free end at x
proc pastrel::cap_array_wire {directions group side channel track x} {
    set way [dict get $directions $side]
    set wire [dict create group $group side $side channel $channel track $track \
                  base $x limit [dict get $way far]]
    dict set wire [dict get $way fixed] [dict get $way spine]
    dict set wire [dict get $way free] $x
    return $wire
}

proc pastrel::cap_array_route {pattern sides frame dummies} {
    dict with frame {}
    lassign $sides left right
    set rows [llength $pattern]
    set directions [cap_array_directions $frame]

    # fingers to the furthest unit
    set wires {}
    set counts [dict create $left 0 $right 0]
    for {set row 0} {$row < $rows} {incr row} {
        set letters [split [lindex $pattern $row] ""]
        foreach group $sides side {left right} {
            set units [lsearch -all $letters $group]
            if {$units eq {}} {
                continue
            }
            set way [dict get $directions $side]
            set x [expr {([lindex $units [dict get $way furthest]] + $dummies) * $pitch_x
                         + [dict get $way stub]}]
            lappend wires [cap_array_wire $directions $group $side \
                               [expr {$row + [dict get $way shift]}] [dict get $way track] $x]
            dict incr counts $group [llength $units]
        }
    }
    set wires [cap_array_limits $wires $directions]
    set context [dict create pattern $pattern sides $sides frame $frame dummies $dummies \
                     counts $counts]

    # dead-end extensions
    set cost [cap_array_cost $wires $context]
    lassign [list $left left $right right] short short_side long long_side
    if {[dict get $cost $right] / [dict get $counts $right]
        < [dict get $cost $left] / [dict get $counts $left]} {
        lassign [list $right right $left left] short short_side long long_side
    }
    dict set context short $short
    set items [lsearch -all -exact [lmap wire $wires {dict get $wire group}] $short]
    set wires [cap_array_stretch $wires $items $context $directions]

    # Once its fingers run out of track, the short group gets dead-end
    # balance wires on free tracks: beside the dummy rows, inside the ring of
    # dummies and then outside it, where they take a channel of their own,
    # and last beside rows of its own units. Of each pair of free tracks the
    # left group takes the lower one first and the right group the upper
    # one. A wire whose spine alone would overshoot is left out.
    set top [expr {$rows + 1}]
    set pairs [list [list {0 lower} [list $rows upper]]]
    if {$dummies} {
        lappend pairs [list {-1 upper} [list $top lower]] [list {-1 lower} [list $top upper]]
    }
    set candidates {}
    foreach pair $pairs {
        if {$short_side eq "right"} {
            set pair [lreverse $pair]
        }
        lappend candidates {*}[join $pair]
    }
    set way [dict get $directions $long_side]
    for {set row 0} {$row < $rows} {incr row} {
        if {[string first $long [lindex $pattern $row]] < 0} {
            lappend candidates [expr {$row + [dict get $way shift]}] [dict get $way track]
        }
    }
    set inner [dict get $directions $short_side inner]
    foreach {k track} $candidates {
        if {[cap_array_gap $wires $context] > -0.001} {
            break
        }
        set wire [cap_array_wire $directions $short $short_side $k $track $inner]
        set trial [cap_array_limits [linsert $wires end $wire] $directions]
        set trial_items [linsert $items end [expr {[llength $trial] - 1}]]
        if {[cap_array_gap [cap_array_extend $trial $trial_items 0.0 $directions] $context] >= 0} {
            continue
        }
        set items $trial_items
        set wires [cap_array_stretch $trial $items $context $directions]
    }

    set cost [cap_array_cost $wires $context]
    set lengths {}
    foreach group $sides {
        dict set lengths $group [expr {[dict get $cost $group] / [dict get $counts $group]}]
    }
    return [dict create sides $sides wires $wires counts $counts lengths $lengths \
                residual [expr {abs([cap_array_gap $wires $context])}]]
}

# The card's unit at w and l, in fF
proc pastrel::cap_array_unit {w l} {
    variable cap_unit
    dict with cap_unit {}
    return [expr {$area * ($w + $grow) * ($l + $grow)}]
}

# A plan whose groups the balance leaves further apart than the limit would
# take the ratio past its row, so the array is refused.
proc pastrel::cap_array_balanced {checked} {
    variable cap_balance_limit

    set plan [dict get $checked plan]
    set residual [dict get $plan residual]
    if {![string is double -strict $residual]} {
        error "cap_array: routing plan residual must be a number, got '$residual'"
    }
    set dummies [dict get $checked dummies]
    set share [expr {100.0 * $residual / [cap_array_unit [dict get $checked w] [dict get $checked l]]}]
    set limit [dict get $cap_balance_limit $dummies]
    if {$share < $limit} {
        return
    }
    set lengths [lmap {group length} [dict get $plan lengths] {format "%s %.2f fF" $group $length}]
    error "cap_array: pattern '[dict get $checked pattern]' cannot be balanced at w [dict get $checked w]\
           l [dict get $checked l] with dummies $dummies,\
           routing per unit [join $lengths { against }],\
           [format %.3f $share] % of the unit against the limit of $limit %"
}

# EXTENSIONS

# A free end may run to the far edge of the array, but no further than
# where the other group's wire on the other track of the channel begins:
# beside it, an extension would add the same coupling to both groups.
proc pastrel::cap_array_limits {wires directions} {
    set index 0
    foreach wire $wires {
        set partner [cap_array_partner $wires $index]
        if {$partner ne {} && [dict get $partner group] ne [dict get $wire group]} {
            set direction [dict get $directions [dict get $wire side] direction]
            set start [dict get $partner [dict get $directions [dict get $partner side] free]]
            set nearer [cap_array_nearer $direction [dict get $wire limit] $start]
            dict set wire limit [cap_array_nearer [expr {-$direction}] [dict get $wire base] $nearer]
            lset wires $index $wire
        }
        incr index
    }
    return $wires
}

# Of two places, the one nearer the spine of a side running in direction
proc pastrel::cap_array_nearer {direction a b} {
    return [expr {$direction > 0 ? min($a, $b) : max($a, $b)}]
}

# Wire on the other track of the same channel
proc pastrel::cap_array_partner {wires index} {
    set wire [lindex $wires $index]
    set other 0
    foreach candidate $wires {
        if {$other != $index && [dict get $candidate channel] == [dict get $wire channel]
            && [dict get $candidate track] ne [dict get $wire track]} {
            return $candidate
        }
        incr other
    }
    return {}
}

proc pastrel::cap_array_extend {wires items reach directions} {
    foreach index $items {
        set wire [lindex $wires $index]
        set way [dict get $directions [dict get $wire side]]
        set direction [dict get $way direction]
        set end [expr {[dict get $wire base] + $direction * $reach}]
        dict set wire [dict get $way free] [snap [cap_array_nearer $direction [dict get $wire limit] $end]]
        lset wires $index $wire
    }
    return $wires
}

# Common extension of the listed wires that balances the groups, or all the
# way out if even that falls short
proc pastrel::cap_array_stretch {wires items context directions} {
    set high 0.0
    foreach index $items {
        set wire [lindex $wires $index]
        set high [expr {max($high, abs([dict get $wire limit] - [dict get $wire base]))}]
    }
    set full [cap_array_extend $wires $items $high $directions]
    if {[cap_array_gap $full $context] <= 0} {
        return $full
    }
    set low 0.0
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[cap_array_gap [cap_array_extend $wires $items $middle $directions] $context] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set below [cap_array_extend $wires $items $low $directions]
    set above [cap_array_extend $wires $items $high $directions]
    if {abs([cap_array_gap $below $context]) <= abs([cap_array_gap $above $context])} {
        return $below
    }
    return $above
}

# Routing length per unit of the short group less that of the other
proc pastrel::cap_array_gap {wires context} {
    set cost [cap_array_cost $wires $context]
    set counts [dict get $context counts]
    set short [dict get $context short]
    set long [lindex [dict keys [dict remove $counts $short]] 0]
    return [expr {[dict get $cost $short] / [dict get $counts $short]
                  - [dict get $cost $long] / [dict get $counts $long]}]
}

# ROUTING COST

# Owner and span of each top plate in grid row k, dummies owned by nobody
proc pastrel::cap_array_plates {pattern frame dummies k} {
    variable cap_top_inset

    dict with frame {}
    set plates {}
    if {$k < 0 || $k >= $grid_rows} {
        return $plates
    }
    set row [expr {$k - $dummies}]
    for {set column 0} {$column < $grid_columns} {incr column} {
        set owner ""
        if {$row >= 0 && $row < [llength $pattern] && $column >= $dummies
            && $column < $grid_columns - $dummies} {
            set owner [string index [lindex $pattern $row] [expr {$column - $dummies}]]
        }
        set x [expr {$column * $pitch_x}]
        lappend plates $owner [expr {$x + $cap_top_inset}] [expr {$x + $top_x2}]
    }
    return $plates
}

proc pastrel::cap_array_overlap {from to start end} {
    return [expr {max(0.0, min($to, $end) - max($from, $start))}]
}

# Routing capacitance of each group into BOT, in fF
proc pastrel::cap_array_cost {wires context} {
    variable cap_finger
    variable cap_bridge
    variable cap_weights

    set pattern [dict get $context pattern]
    set frame [dict get $context frame]
    set dummies [dict get $context dummies]
    set grid_rows [dict get $frame grid_rows]
    set grid_columns [dict get $frame grid_columns]
    set pitch_x [dict get $frame pitch_x]
    lassign [dict get $context sides] left right
    foreach {key value} [dict get $cap_weights $dummies] {
        set weight($key) $value
    }
    set cost($left) 0.0
    set cost($right) 0.0
    set spans($left) {}
    set spans($right) {}

    set index 0
    foreach wire $wires {
        dict with wire {}
        set other [expr {$group eq $left ? $right : $left}]
        if {$track eq "upper"} {
            set near [expr {$channel + $dummies}]
            set far [expr {$near - 1}]
        } else {
            set far [expr {$channel + $dummies}]
            set near [expr {$far - 1}]
        }
        lappend spans($group) [cap_array_track_y $frame $dummies $channel $track]
        set cost($group) [expr {$cost($group) + $weight(finger) * ($x2 - $x1)}]

        # plates alongside: a wire beside the other group's plates also
        # shades their fringe to BOT, which is charged to that group
        foreach {owner from to} [cap_array_plates $pattern $frame $dummies $near] {
            set length [cap_array_overlap $x1 $x2 $from $to]
            if {$owner eq $group} {
                set cost($group) [expr {$cost($group) + $weight(near_own) * $length}]
            } elseif {$owner eq $other} {
                set cost($group) [expr {$cost($group) + $weight(near_other) * $length}]
                set cost($other) [expr {$cost($other) + $weight(shade) * $length}]
            } else {
                set cost($group) [expr {$cost($group) + $weight(near_dummy) * $length}]
            }
        }

        # other track, and the plates across it where it is free
        set open [list $x1 $x2]
        set partner [cap_array_partner $wires $index]
        if {$partner ne {}} {
            set start [dict get $partner x1]
            set end [dict get $partner x2]
            set key [expr {[dict get $partner group] eq $group ? "beside_own" : "beside"}]
            set length [cap_array_overlap $x1 $x2 $start $end]
            set cost($group) [expr {$cost($group) + $weight($key) * $length}]
            set open [list $x1 [expr {min($x2, $start)}] [expr {max($x1, $end)}] $x2]
        }
        if {min($near, $far) < 0 || max($near, $far) >= $grid_rows} {
            set cost($group) [expr {$cost($group) + $weight(outer) * ($x2 - $x1)}]
        } else {
            # over the bottom plate's bridges, at the left edge and at the
            # right edge of every column
            set length [cap_array_overlap $x1 $x2 0.0 $cap_bridge]
            for {set column 1} {$column <= $grid_columns} {incr column} {
                set edge [expr {$column * $pitch_x}]
                set length [expr {$length + [cap_array_overlap $x1 $x2 [expr {$edge - $cap_bridge}] $edge]}]
            }
            set cost($group) [expr {$cost($group) + $weight(bridge) * $length}]
        }
        foreach {from to} $open {
            if {$to <= $from} {
                continue
            }
            foreach {owner start end} [cap_array_plates $pattern $frame $dummies $far] {
                set key [expr {$owner eq $group ? "far_own" : $owner eq "" ? "far_dummy" : "far_other"}]
                set length [cap_array_overlap $from $to $start $end]
                set cost($group) [expr {$cost($group) + $weight($key) * $length}]
            }
        }
        incr index
    }

    # Without dummies, the first column has no strip of a neighbour on its
    # left and the outer rows no wire beyond them, per um of the unit's side.
    if {!$dummies} {
        set rows [llength $pattern]
        set row 0
        foreach letters $pattern {
            set group [string index $letters 0]
            set cost($group) [expr {$cost($group) + $weight(edge_column) * [dict get $frame l]}]
            if {$row == 0 || $row == $rows - 1} {
                foreach group [split $letters ""] {
                    set cost($group) [expr {$cost($group) + $weight(edge_row) * [dict get $frame w]}]
                }
            }
            incr row
        }
    }

    # spines, and the part of each beside the channels
    set pitch_y [dict get $frame pitch_y]
    set channel [dict get $frame channel]
    foreach group [list $left $right] key {spine_left spine_right} {
        set y1 [expr {[tcl::mathfunc::min {*}$spans($group)] - $cap_finger / 2.0}]
        set y2 [expr {[tcl::mathfunc::max {*}$spans($group)] + $cap_finger / 2.0}]
        set cost($group) [expr {$cost($group) + $weight($key) * ($y2 - $y1)}]
        set open 0.0
        for {set k 0} {$k <= $grid_rows} {incr k} {
            set top [expr {$k * $pitch_y}]
            set open [expr {$open + [cap_array_overlap $y1 $y2 [expr {$top - $channel}] $top]}]
        }
        set cost($group) [expr {$cost($group) + $weight(spine_open) * $open}]
    }
    return [dict create $left $cost($left) $right $cost($right)]
}
