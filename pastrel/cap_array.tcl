namespace eval pastrel {
    # Geometry of the kit's MiM unit in its own frame, origin at the lower
    # left of the metal3 bottom plate: the plate is w + 1.86 by l + 0.4, the
    # top plate metal4 runs from 0.395 to w + 0.005 across and is inset 0.395
    # at top and bottom, and the kit's bottom-plate strip is metal4 from
    # w + 1.36 to w + 1.84, 0.06 in from the plate at top and bottom.
    variable cap_plate_x 1.86
    variable cap_plate_y 0.4
    variable cap_top_inset 0.395
    variable cap_strip_x1 1.36

    # Routing channel between rows, two metal4 tracks: the lower one for the
    # row below, the upper one for the row above. A track keeps 0.35 from the
    # plate edge, so 0.41 from the strip, and 1.0 from the other track to
    # hold down the coupling between groups; the channel comes to 2.7 and
    # capm to 2.9 from the next plate (capm.11 in Magic wants 1.34).
    variable cap_finger 0.5
    variable cap_track_margin 0.35
    variable cap_track_gap 1.0
    variable cap_stub 1.0
    variable cap_stub_overlap 0.5
    variable cap_bridge 0.5
    variable cap_spine 1.0
    variable cap_spine_gap 0.4
    variable cap_ring_gap 1.0
    variable cap_limits {2 30}

    # Routing capacitance for the balance, in um of bare finger, for arrays
    # with dummies and without: corrections per um of finger beside its own
    # group's top plates and beside anybody else's (charged to that group as
    # well when it is the other group's), across a free track from its own
    # plates, beside the other group's wire or its own on the other track,
    # and beside the guard ring; then per um of each spine, and per unit in
    # the first column and in the outer rows. The block is the output of
    # make cap-weights (benches/cap_array/weights/fit.py) at commit c450f8b.
    # The routing it is fitted on depends on it, so a refit moves the block
    # without dummies by up to 0.08, and its two edge terms by up to 0.4.
    # Arrays drawn without their ring keep the outer term fitted beside it.
    variable cap_weights {
        1 {near_own -0.52 near_other 0.39 far_own -0.50 beside 0.18 beside_own -0.36
           outer -0.10 spine_left 1.25 spine_right 1.36 edge_column 0 edge_row 0}
        0 {near_own -0.49 near_other 0.33 far_own -0.74 beside 0.10 beside_own -0.43
           outer -0.11 spine_left 0.81 spine_right 1.42 edge_column -12.74 edge_row -1.32}
    }

    # The kit draws each unit about its centre on the 5 nm grid, so a w or l
    # of an odd number of 5 nm steps comes out 5 nm larger than asked (7.005
    # extracts as 7.01). Sizes are therefore held to 10 nm.
    variable cap_grid 0.01
}

proc pastrel::cap_plain {value} {
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

proc pastrel::cap_array_check {parameters} {
    variable cap_limits
    variable cap_grid

    check_keys cap_array $parameters {rows columns w l pattern dummies ring name} \
        {rows columns w l pattern}

    # ARRAY SIZE
    foreach key {rows columns} {
        set value [dict get $parameters $key]
        if {![string is integer -strict $value] || $value < 2 || $value > 4} {
            error "cap_array: $key must be an integer from 2 to 4, got '$value'"
        }
        set $key [expr {int($value)}]
    }

    # UNIT SIZE
    lassign $cap_limits low high
    foreach key {w l} {
        set value [dict get $parameters $key]
        if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || !($number >= $low - 1e-9 && $number <= $high + 1e-9)} {
            error "cap_array: $key must be a number from $low to $high um, got '$value'"
        }
        if {abs($number / $cap_grid - round($number / $cap_grid)) > 1e-6} {
            error "cap_array: $key must lie on the $cap_grid um grid, got '$value'"
        }
        set $key [cap_plain $number]
    }

    # PATTERN
    set pattern [dict get $parameters pattern]
    if {[catch {llength $pattern} count]} {
        error "cap_array: pattern must be a list of rows, got '$pattern'"
    }
    if {$count != $rows} {
        error "cap_array: pattern must have $rows rows, got $count in '$pattern'"
    }
    foreach row $pattern {
        if {![regexp {^[A-Z]+$} $row]} {
            error "cap_array: pattern row '$row' must be uppercase letters only"
        }
        if {[string length $row] != $columns} {
            error "cap_array: pattern row '$row' must have $columns letters"
        }
    }
    set groups [lsort -unique [split [join $pattern ""] ""]]
    if {[llength $groups] != 2} {
        error "cap_array: pattern must use exactly two letters, got '[join $groups ""]'"
    }
    set pattern [lmap row $pattern {set row}]

    # DUMMIES, RING AND NAME
    set dummies 1
    if {[dict exists $parameters dummies]} {
        set dummies [dict get $parameters dummies]
    }
    if {$dummies ni {0 1}} {
        error "cap_array: dummies must be 0 or 1, got '$dummies'"
    }
    set ring 1
    if {[dict exists $parameters ring]} {
        set ring [dict get $parameters ring]
    }
    if {$ring ni {0 1}} {
        error "cap_array: ring must be 0 or 1, got '$ring'"
    }

    # A ringless array is drawn to save area over other circuits, and none
    # with dummies has been built or signed off, so that case is refused.
    if {$ring == 0 && $dummies == 1} {
        error "cap_array: ring 0 needs dummies 0, got dummies '$dummies'"
    }
    set name cap_array_${rows}x$columns
    if {[dict exists $parameters name]} {
        set name [dict get $parameters name]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "cap_array: bad cell name '$name'"
    }

    set plan [cap_array_plan $pattern $groups $w $l $dummies]
    return [dict create rows $rows columns $columns w $w l $l pattern $pattern \
                dummies $dummies ring $ring name $name groups $groups plan $plan]
}

# FRAME

proc pastrel::cap_array_frame {rows columns w l dummies} {
    variable cap_plate_x
    variable cap_plate_y
    variable cap_finger
    variable cap_track_margin
    variable cap_track_gap
    variable cap_stub
    variable cap_spine
    variable cap_spine_gap

    set channel [expr {2 * ($cap_track_margin + $cap_finger) + $cap_track_gap}]
    set pitch_x [expr {$w + $cap_plate_x}]
    set plate_y [expr {$l + $cap_plate_y}]
    set pitch_y [expr {$plate_y + $channel}]
    set grid_columns [expr {$columns + 2 * $dummies}]
    set grid_rows [expr {$rows + 2 * $dummies}]
    set array_x [expr {$grid_columns * $pitch_x}]
    set stub_x1 [expr {0.2 + $w / 2.0 - $cap_stub / 2.0}]
    set left_x2 [expr {-$cap_spine_gap}]
    set right_x1 [expr {$array_x + $cap_spine_gap}]
    set edge [expr {$cap_track_margin + $cap_finger / 2.0}]
    return [dict create channel $channel pitch_x $pitch_x pitch_y $pitch_y \
                plate_y $plate_y grid_rows $grid_rows grid_columns $grid_columns \
                array_x $array_x array_y [expr {($grid_rows - 1) * $pitch_y + $plate_y}] \
                stub_x1 $stub_x1 stub_x2 [expr {$stub_x1 + $cap_stub}] top_x2 [expr {$w + 0.005}] \
                left_x1 [expr {$left_x2 - $cap_spine}] left_x2 $left_x2 \
                right_x1 $right_x1 right_x2 [expr {$right_x1 + $cap_spine}] \
                upper_track [expr {-$edge}] lower_track [expr {$plate_y + $edge}]]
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
    if {[dict get $second residual] < [dict get $first residual] - 0.05} {
        return $second
    }
    return $first
}

proc pastrel::cap_array_route {pattern sides frame dummies} {
    dict with frame {}
    lassign $sides left right
    set rows [llength $pattern]

    # fingers to the furthest unit
    set wires {}
    set counts [dict create $left 0 $right 0]
    for {set row 0} {$row < $rows} {incr row} {
        set letters [split [lindex $pattern $row] ""]
        set units [lsearch -all $letters $left]
        if {$units ne {}} {
            set x [expr {([lindex $units end] + $dummies) * $pitch_x + $stub_x2}]
            lappend wires [dict create group $left side left channel $row track upper \
                               x1 $left_x1 x2 $x base $x limit $array_x]
            dict incr counts $left [llength $units]
        }
        set units [lsearch -all $letters $right]
        if {$units ne {}} {
            set x [expr {([lindex $units 0] + $dummies) * $pitch_x + $stub_x1}]
            lappend wires [dict create group $right side right channel [expr {$row + 1}] \
                               track lower x1 $x x2 $right_x2 base $x limit 0.0]
            dict incr counts $right [llength $units]
        }
    }
    set wires [cap_array_limits $wires]
    set context [dict create pattern $pattern sides $sides frame $frame dummies $dummies \
                     counts $counts]

    # dead-end extensions
    set cost [cap_array_cost $wires $context]
    set short $left
    if {[dict get $cost $right] / [dict get $counts $right]
        < [dict get $cost $left] / [dict get $counts $left]} {
        set short $right
    }
    dict set context short $short
    set items [lsearch -all -exact [lmap wire $wires {dict get $wire group}] $short]
    set wires [cap_array_stretch $wires $items $context]

    # Once its fingers run out of track, the short group gets dead-end
    # balance wires on free tracks: beside the dummy rows, inside the ring of
    # dummies and then outside it, where they take a channel of their own,
    # and last beside rows of its own units. A wire whose spine alone would
    # overshoot is left out.
    set top [expr {$rows + 1}]
    if {$short eq $left} {
        set candidates [list 0 lower $rows upper]
        if {$dummies} {
            lappend candidates -1 upper $top lower -1 lower $top upper
        }
        for {set row 0} {$row < $rows} {incr row} {
            if {[string first $right [lindex $pattern $row]] < 0} {
                lappend candidates [expr {$row + 1}] lower
            }
        }
    } else {
        set candidates [list $rows upper 0 lower]
        if {$dummies} {
            lappend candidates $top lower -1 upper $top upper -1 lower
        }
        for {set row 0} {$row < $rows} {incr row} {
            if {[string first $left [lindex $pattern $row]] < 0} {
                lappend candidates $row upper
            }
        }
    }
    foreach {k track} $candidates {
        if {[cap_array_gap $wires $context] > -0.01} {
            break
        }
        if {$short eq $left} {
            set wire [dict create group $short side left channel $k track $track \
                          x1 $left_x1 x2 $left_x2 base $left_x2 limit $array_x]
        } else {
            set wire [dict create group $short side right channel $k track $track \
                          x1 $right_x1 x2 $right_x2 base $right_x1 limit 0.0]
        }
        set trial [cap_array_limits [linsert $wires end $wire]]
        set trial_items [linsert $items end [expr {[llength $trial] - 1}]]
        if {[cap_array_gap [cap_array_extend $trial $trial_items 0.0] $context] >= 0} {
            continue
        }
        set items $trial_items
        set wires [cap_array_stretch $trial $items $context]
    }

    set cost [cap_array_cost $wires $context]
    set lengths {}
    foreach group $sides {
        dict set lengths $group [expr {[dict get $cost $group] / [dict get $counts $group]}]
    }
    return [dict create sides $sides wires $wires counts $counts lengths $lengths \
                residual [expr {abs([cap_array_gap $wires $context])}]]
}

# A free end may run to the far edge of the array, but no further than
# where the other group's wire on the other track of the channel begins:
# beside it, an extension would add the same coupling to both groups.
proc pastrel::cap_array_limits {wires} {
    set index 0
    foreach wire $wires {
        set partner [cap_array_partner $wires $index]
        if {$partner ne {} && [dict get $partner group] ne [dict get $wire group]} {
            set base [dict get $wire base]
            set limit [dict get $wire limit]
            if {[dict get $wire side] eq "left"} {
                dict set wire limit [expr {max($base, min($limit, [dict get $partner x1]))}]
            } else {
                dict set wire limit [expr {min($base, max($limit, [dict get $partner x2]))}]
            }
            lset wires $index $wire
        }
        incr index
    }
    return $wires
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

proc pastrel::cap_array_extend {wires items reach} {
    foreach index $items {
        set wire [lindex $wires $index]
        set base [dict get $wire base]
        set limit [dict get $wire limit]
        if {[dict get $wire side] eq "left"} {
            dict set wire x2 [snap [expr {min($limit, $base + $reach)}]]
        } else {
            dict set wire x1 [snap [expr {max($limit, $base - $reach)}]]
        }
        lset wires $index $wire
    }
    return $wires
}

# Common extension of the listed wires that balances the groups, or all the
# way out if even that falls short
proc pastrel::cap_array_stretch {wires items context} {
    set high 0.0
    foreach index $items {
        set wire [lindex $wires $index]
        set high [expr {max($high, abs([dict get $wire limit] - [dict get $wire base]))}]
    }
    set full [cap_array_extend $wires $items $high]
    if {[cap_array_gap $full $context] <= 0} {
        return $full
    }
    set low 0.0
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[cap_array_gap [cap_array_extend $wires $items $middle] $context] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set below [cap_array_extend $wires $items $low]
    set above [cap_array_extend $wires $items $high]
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

proc pastrel::cap_array_track_y {frame dummies k track} {
    set pitch_y [dict get $frame pitch_y]
    if {$track eq "upper"} {
        return [expr {($k + $dummies) * $pitch_y + [dict get $frame upper_track]}]
    }
    return [expr {($k + $dummies - 1) * $pitch_y + [dict get $frame lower_track]}]
}

# Routing capacitance of each group, in um of bare finger
proc pastrel::cap_array_cost {wires context} {
    variable cap_finger
    variable cap_weights

    set pattern [dict get $context pattern]
    set frame [dict get $context frame]
    set dummies [dict get $context dummies]
    set grid_rows [dict get $frame grid_rows]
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
        set cost($group) [expr {$cost($group) + $x2 - $x1}]

        # plates alongside
        foreach {owner from to} [cap_array_plates $pattern $frame $dummies $near] {
            set length [cap_array_overlap $x1 $x2 $from $to]
            if {$owner eq $group} {
                set cost($group) [expr {$cost($group) + $weight(near_own) * $length}]
                continue
            }
            set cost($group) [expr {$cost($group) + $weight(near_other) * $length}]
            if {$owner eq $other} {
                set cost($other) [expr {$cost($other) + $weight(near_other) * $length}]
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
        }
        foreach {from to} $open {
            if {$to <= $from} {
                continue
            }
            foreach {owner start end} [cap_array_plates $pattern $frame $dummies $far] {
                if {$owner eq $group} {
                    set length [cap_array_overlap $from $to $start $end]
                    set cost($group) [expr {$cost($group) + $weight(far_own) * $length}]
                }
            }
        }
        incr index
    }

    # Without dummies, the first column has no strip of a neighbour on its
    # left and the outer rows no wire beyond them.
    if {!$dummies} {
        set rows [llength $pattern]
        set row 0
        foreach letters $pattern {
            set group [string index $letters 0]
            set cost($group) [expr {$cost($group) + $weight(edge_column)}]
            if {$row == 0 || $row == $rows - 1} {
                foreach group [split $letters ""] {
                    set cost($group) [expr {$cost($group) + $weight(edge_row)}]
                }
            }
            incr row
        }
    }

    # spines
    foreach group [list $left $right] key {spine_left spine_right} {
        set length [expr {[tcl::mathfunc::max {*}$spans($group)]
                          - [tcl::mathfunc::min {*}$spans($group)] + $cap_finger}]
        set cost($group) [expr {$cost($group) + $weight($key) * $length}]
    }
    return [dict create $left $cost($left) $right $cost($right)]
}

# DRAWING

proc pastrel::cap_array {parameters} {
    variable cap_top_inset
    variable cap_strip_x1
    variable cap_finger
    variable cap_track_margin
    variable cap_stub_overlap
    variable cap_bridge
    variable cap_ring_gap

    set checked [cap_array_check $parameters]
    dict with checked {}
    set frame [cap_array_frame $rows $columns $w $l $dummies]
    dict with frame {}
    lassign [dict get $plan sides] left right
    set top_y1 [expr {$cap_top_inset + $cap_stub_overlap}]
    set top_y2 [expr {$l + 0.005 - $cap_stub_overlap}]

    new_cell cap_array $name

    # UNITS
    for {set row 0} {$row < $grid_rows} {incr row} {
        for {set column 0} {$column < $grid_columns} {incr column} {
            set core_row [expr {$row - $dummies}]
            set core_column [expr {$column - $dummies}]
            if {$core_row < 0 || $core_row >= $rows || $core_column < 0 || $core_column >= $columns} {
                set instance d_r${row}_c$column
            } else {
                set instance c_r${row}_c$column
            }
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            place_box $x $y $x $y
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w $w l $l
            select clear
        }
    }

    # BOTTOM PLATE BRIDGES
    for {set row 1} {$row < $grid_rows} {incr row} {
        set y1 [expr {$row * $pitch_y - $channel}]
        set y2 [expr {$row * $pitch_y}]
        rect metal3 0 $y1 $cap_bridge $y2
        for {set column 0} {$column < $grid_columns} {incr column} {
            set x2 [expr {($column + 1) * $pitch_x}]
            rect metal3 [expr {$x2 - $cap_bridge}] $y1 $x2 $y2
        }
    }

    # SHORTED DUMMIES
    if {$dummies} {
        set tie_y1 [expr {$plate_y / 2.0 - 0.5}]
        for {set row 0} {$row < $grid_rows} {incr row} {
            for {set column 0} {$column < $grid_columns} {incr column} {
                if {$row > 0 && $row <= $rows && $column > 0 && $column <= $columns} {
                    continue
                }
                set x [expr {$column * $pitch_x}]
                set y [expr {$row * $pitch_y}]
                rect metal4 [expr {$x + $w - 0.5}] [expr {$y + $tie_y1}] \
                    [expr {$x + $w + $cap_strip_x1 + 0.2}] [expr {$y + $tie_y1 + 1.0}]
            }
        }
    }

    # STUBS
    set reach [expr {$cap_track_margin + $cap_finger}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {($row + $dummies) * $pitch_y}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {($column + $dummies) * $pitch_x}]
            if {[string index [lindex $pattern $row] $column] eq $left} {
                set y1 [expr {$y - $reach}]
                set y2 [expr {$y + $top_y1}]
            } else {
                set y1 [expr {$y + $top_y2}]
                set y2 [expr {$y + $plate_y + $reach}]
            }
            rect metal4 [expr {$x + $stub_x1}] $y1 [expr {$x + $stub_x2}] $y2
        }
    }

    # FINGERS AND SPINES
    set spans [dict create $left {} $right {}]
    foreach wire [dict get $plan wires] {
        set y [cap_array_track_y $frame $dummies [dict get $wire channel] [dict get $wire track]]
        wire_horizontal metal4 $y [dict get $wire x1] [dict get $wire x2] $cap_finger
        dict lappend spans [dict get $wire group] $y
    }
    set half [expr {$cap_finger / 2.0}]
    set spines {}
    foreach group [list $left $right] x1 [list $left_x1 $right_x1] x2 [list $left_x2 $right_x2] {
        set ys [dict get $spans $group]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $half}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $half}]
        rect metal4 $x1 $y1 $x2 $y2
        dict set spines $group [list $x1 $y1 $x2 $y2]
    }

    # GUARD RING
    if {$ring} {
        set below [expr {$dummies ? 0.0 : $channel}]
        set above $below
        foreach wire [dict get $plan wires] {
            if {[dict get $wire channel] < 0} {
                set below $channel
            }
            if {[dict get $wire channel] > $rows} {
                set above $channel
            }
        }
        set corner [substrate_ring [expr {$left_x1 - $cap_ring_gap}] \
                        [expr {-$below - $cap_ring_gap}] \
                        [expr {$right_x2 + $cap_ring_gap}] \
                        [expr {$array_y + $above + $cap_ring_gap}]]
    }

    # PINS
    set index 0
    foreach group $groups {
        pin $group metal4 [incr index] {*}[dict get $spines $group]
    }
    pin BOT metal3 [incr index] 0 [expr {$pitch_y - $channel}] $cap_bridge $pitch_y
    if {$ring} {
        lassign $corner ring_x1 ring_y1
        pin VSS metal1 [incr index] [expr {$ring_x1 + 1.0}] $ring_y1 \
            [expr {$ring_x1 + 1.6}] [expr {$ring_y1 + 0.6}]
    }

    # PROPERTIES
    set centroids {}
    set routing {}
    foreach group $groups {
        set count 0
        set sum_x 0
        set sum_y 0
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                if {[string index [lindex $pattern $row] $column] eq $group} {
                    incr count
                    incr sum_x $column
                    incr sum_y $row
                }
            }
        }
        lappend centroids $group [list $count [cap_plain [expr {double($sum_x) / $count}]] \
                                      [cap_plain [expr {double($sum_y) / $count}]]]
        lappend routing $group [format %.1f [dict get $plan lengths $group]]
    }
    property parameters [list rows $rows columns $columns w $w l $l \
                             pattern $pattern dummies $dummies ring $ring]
    property centroids $centroids
    property routing $routing
    select top cell
    return $name
}
