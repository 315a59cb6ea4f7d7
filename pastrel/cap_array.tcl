namespace eval pastrel {
    # Geometry of the kit's MiM unit in its own frame, origin at the lower
    # left of the metal3 bottom plate: the plate is w + 1.86 by l + 0.4, the
    # top plate metal4 is inset 0.395 from the plate on the left, top and
    # bottom, and the kit's bottom-plate strip is metal4 from w + 1.36 to
    # w + 1.84, 0.06 in from the plate at top and bottom.
    variable cap_plate_x 1.86
    variable cap_plate_y 0.4
    variable cap_top_inset 0.395
    variable cap_strip_x1 1.36

    # Routing channel between rows. At 1.2 um the capm of neighbouring rows
    # is 1.6 apart and 1.4 from the next plate (capm.11 in Magic wants 1.34),
    # and a 0.5 finger on the centre line keeps 0.41 from both strips.
    variable cap_channel 1.2
    variable cap_finger 0.5
    variable cap_stub 1.0
    variable cap_stub_overlap 0.5
    variable cap_bridge 0.5
    variable cap_spine 1.0
    variable cap_spine_gap 0.4
    variable cap_ring_gap 1.0
    variable cap_limits {2 30}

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

    if {[catch {dict size $parameters}]} {
        error "cap_array: parameters must be a dict, got '$parameters'"
    }
    set known {rows columns w l pattern dummies name}
    foreach key [dict keys $parameters] {
        if {$key ni $known} {
            error "cap_array: unknown parameter '$key' (known: $known)"
        }
    }
    foreach key {rows columns w l pattern} {
        if {![dict exists $parameters $key]} {
            error "cap_array: parameter $key is required"
        }
    }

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

    # DUMMIES AND NAME
    set dummies 1
    if {[dict exists $parameters dummies]} {
        set dummies [dict get $parameters dummies]
    }
    if {$dummies ni {0 1}} {
        error "cap_array: dummies must be 0 or 1, got '$dummies'"
    }
    set name cap_array_${rows}x$columns
    if {[dict exists $parameters name]} {
        set name [dict get $parameters name]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "cap_array: bad cell name '$name'"
    }

    set plan [cap_array_plan $pattern $groups]
    return [dict create rows $rows columns $columns w $w l $l pattern $pattern \
                dummies $dummies name $name groups $groups plan $plan]
}

# CHANNEL PLAN

# Channel k runs below core row k. Each channel goes to the left group, the
# right group or neither (3^5 plans at most), and the plan kept gives the
# smaller group the fewest fingers, then the fewest and shortest in all.
proc pastrel::cap_array_plan {pattern groups} {
    lassign $groups left right
    set rows [llength $pattern]
    set columns [string length [lindex $pattern 0]]
    set count_left [regexp -all $left [join $pattern ""]]
    set count_right [expr {$rows * $columns - $count_left}]
    set channels [expr {$rows + 1}]

    set best {}
    set best_cost {}
    set total [expr {int(pow(3, $channels))}]
    for {set code 0} {$code < $total} {incr code} {
        set owner {}
        set rest $code
        for {set k 0} {$k < $channels} {incr k} {
            lappend owner [lindex [list {} $left $right] [expr {$rest % 3}]]
            set rest [expr {$rest / 3}]
        }

        # forced units first
        set uses [dict create]
        set open {}
        set workable 1
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                set group [string index [lindex $pattern $row] $column]
                set choices {}
                foreach k [list $row [expr {$row + 1}]] {
                    if {[lindex $owner $k] eq $group} {
                        lappend choices $k
                    }
                }
                switch [llength $choices] {
                    0 {set workable 0}
                    1 {dict set uses $row,$column [lindex $choices 0]}
                    2 {lappend open [list $row $column $group]}
                }
            }
        }
        if {!$workable} {
            continue
        }

        # A unit with a choice joins a finger that already passes it, or
        # else one that is already drawn, or else the one below.
        foreach entry $open {
            lassign $entry row column group
            set reach [cap_array_reach $uses $pattern $left]
            set pick {}
            foreach k [list $row [expr {$row + 1}]] {
                if {[dict exists $reach $k]} {
                    set far [dict get $reach $k]
                    if {($group eq $left && $far >= $column)
                        || ($group eq $right && $far <= $column)} {
                        set pick $k
                        break
                    }
                }
            }
            if {$pick eq {}} {
                foreach k [list $row [expr {$row + 1}]] {
                    if {[dict exists $reach $k]} {
                        set pick $k
                        break
                    }
                }
            }
            if {$pick eq {}} {
                set pick $row
            }
            dict set uses $row,$column $pick
        }

        # cost of this plan
        set reach [cap_array_reach $uses $pattern $left]
        set fingers_left 0
        set fingers_right 0
        set length 0
        dict for {k far} $reach {
            if {[lindex $owner $k] eq $left} {
                incr fingers_left
                incr length [expr {$far + 1}]
            } else {
                incr fingers_right
                incr length [expr {$columns - $far}]
            }
        }
        if {$count_left < $count_right} {
            set minority $fingers_left
        } elseif {$count_right < $count_left} {
            set minority $fingers_right
        } else {
            set minority [expr {max($fingers_left, $fingers_right)}]
        }
        set cost [list $minority [expr {$fingers_left + $fingers_right}] $length]
        if {$best_cost eq {} || [cap_array_cheaper $cost $best_cost]} {
            set best_cost $cost
            set owners {}
            dict for {k far} $reach {
                dict set owners $k [lindex $owner $k]
            }
            set best [dict create owners $owners uses $uses reach $reach]
        }
    }
    if {$best eq {}} {
        error "cap_array: pattern '$pattern' leaves some unit with no channel of its own group"
    }
    return $best
}

# Furthest column each used channel reaches from its spine
proc pastrel::cap_array_reach {uses pattern left} {
    set reach [dict create]
    dict for {unit k} $uses {
        lassign [split $unit ,] row column
        set group [string index [lindex $pattern $row] $column]
        if {![dict exists $reach $k]} {
            dict set reach $k $column
        } elseif {$group eq $left} {
            dict set reach $k [expr {max([dict get $reach $k], $column)}]
        } else {
            dict set reach $k [expr {min([dict get $reach $k], $column)}]
        }
    }
    return $reach
}

proc pastrel::cap_array_cheaper {cost other} {
    foreach a $cost b $other {
        if {$a != $b} {
            return [expr {$a < $b}]
        }
    }
    return 0
}

# DRAWING

proc pastrel::cap_array {parameters} {
    variable cap_plate_x
    variable cap_plate_y
    variable cap_top_inset
    variable cap_strip_x1
    variable cap_channel
    variable cap_finger
    variable cap_stub
    variable cap_stub_overlap
    variable cap_bridge
    variable cap_spine
    variable cap_spine_gap
    variable cap_ring_gap

    set checked [cap_array_check $parameters]
    dict with checked {}
    lassign $groups left right
    set owners [dict get $plan owners]
    set uses [dict get $plan uses]
    set reach [dict get $plan reach]

    # PITCH AND OFFSETS
    set pitch_x [expr {$w + $cap_plate_x}]
    set pitch_y [expr {$l + $cap_plate_y + $cap_channel}]
    set plate_y [expr {$l + $cap_plate_y}]
    set grid_columns [expr {$columns + 2 * $dummies}]
    set grid_rows [expr {$rows + 2 * $dummies}]
    set array_x [expr {$grid_columns * $pitch_x}]
    set array_y [expr {($grid_rows - 1) * $pitch_y + $plate_y}]
    set stub_x1 [expr {0.2 + $w / 2.0 - $cap_stub / 2.0}]
    set stub_x2 [expr {$stub_x1 + $cap_stub}]
    set top_y1 [expr {$cap_top_inset + $cap_stub_overlap}]
    set top_y2 [expr {$l + 0.005 - $cap_stub_overlap}]

    if {[cellname list exists $name] ne "0"} {
        error "cap_array: cell $name already exists in this session"
    }
    cellname create $name
    load $name
    select top cell
    edit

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
        set y1 [expr {$row * $pitch_y - $cap_channel}]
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
    set half [expr {$cap_finger / 2.0}]
    dict for {unit k} $uses {
        lassign [split $unit ,] row column
        set x [expr {($column + $dummies) * $pitch_x}]
        set y [expr {($row + $dummies) * $pitch_y}]
        if {$k == $row} {
            set y1 [expr {$y - $cap_channel / 2.0 - $half}]
            set y2 [expr {$y + $top_y1}]
        } else {
            set y1 [expr {$y + $top_y2}]
            set y2 [expr {$y + $plate_y + $cap_channel / 2.0 + $half}]
        }
        rect metal4 [expr {$x + $stub_x1}] $y1 [expr {$x + $stub_x2}] $y2
    }

    # FINGERS AND SPINES
    set left_x2 [expr {-$cap_spine_gap}]
    set left_x1 [expr {$left_x2 - $cap_spine}]
    set right_x1 [expr {$array_x + $cap_spine_gap}]
    set right_x2 [expr {$right_x1 + $cap_spine}]
    set spans [dict create $left {} $right {}]
    dict for {k far} $reach {
        set finger_y [expr {($k + $dummies) * $pitch_y - $cap_channel / 2.0}]
        set x [expr {($far + $dummies) * $pitch_x}]
        if {[dict get $owners $k] eq $left} {
            wire_horizontal metal4 $finger_y $left_x1 [expr {$x + $stub_x2}] $cap_finger
        } else {
            wire_horizontal metal4 $finger_y [expr {$x + $stub_x1}] $right_x2 $cap_finger
        }
        dict lappend spans [dict get $owners $k] $finger_y
    }
    set spines {}
    foreach group $groups x1 [list $left_x1 $right_x1] x2 [list $left_x2 $right_x2] {
        set ys [dict get $spans $group]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $half}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $half}]
        rect metal4 $x1 $y1 $x2 $y2
        dict set spines $group [list $x1 $y1 $x2 $y2]
    }

    # GUARD RING
    set outer_y [expr {$dummies ? 0.0 : $cap_channel}]
    set ring [substrate_ring [expr {$left_x1 - $cap_ring_gap}] \
                  [expr {-$outer_y - $cap_ring_gap}] \
                  [expr {$right_x2 + $cap_ring_gap}] \
                  [expr {$array_y + $outer_y + $cap_ring_gap}]]

    # PINS
    set index 0
    foreach group $groups {
        pin $group metal4 [incr index] {*}[dict get $spines $group]
    }
    pin BOT metal3 [incr index] 0 [expr {$pitch_y - $cap_channel}] $cap_bridge $pitch_y
    lassign $ring ring_x1 ring_y1
    pin VSS metal1 [incr index] [expr {$ring_x1 + 1.0}] $ring_y1 \
        [expr {$ring_x1 + 1.6}] [expr {$ring_y1 + 0.6}]

    # PROPERTIES
    set centroids {}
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
    }
    property parameters [list rows $rows columns $columns w $w l $l \
                             pattern $pattern dummies $dummies]
    property centroids $centroids
    select top cell
    return $name
}
