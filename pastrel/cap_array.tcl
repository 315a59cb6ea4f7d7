namespace eval pastrel {
    # Geometry of the kit's MiM unit in its own frame, origin at the lower
    # left of the metal3 bottom plate. The plate is w + 1.86 by l + 0.4 and
    # the mimcap starts 0.2 in (the kit's bot_surround). The top plate metal4
    # covers the mimcap contact, 0.2 further in (cap_surround), grown by the
    # kit's top_surround of 0.005, so it runs from 0.395 to w + 0.005 across
    # and from 0.395 to l + 0.005 up. The kit's bottom-plate strip is metal4
    # from w + 1.36 to w + 1.84, 0.06 in from the plate at top and bottom.
    variable cap_plate_x 1.86
    variable cap_plate_y 0.4
    variable cap_mim_inset 0.2
    variable cap_top_inset 0.395
    variable cap_top_over 0.005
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
    variable cap_stub_overlap 0.5    ;# into the top plate
    variable cap_bridge 0.5
    variable cap_spine 1.0
    variable cap_spine_gap 0.4

    # A dummy's tie runs from inside its top plate into its bottom-plate strip
    variable cap_tie 1.0
    variable cap_tie_overlap 0.5     ;# into the top plate
    variable cap_tie_strip 0.2       ;# into the strip

    variable cap_ring_gap 1.0
    variable cap_ring_width 0.6
    variable cap_pin_offset 1.0      ;# VSS pin from the ring's corner

    # Unit sides the kit draws, and the smallest sides allowed, with dummies
    # and without
    variable cap_limits {2 30}
    variable cap_smallest {1 4.5 0 11}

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

# CHECK

proc pastrel::cap_array_check {parameters} {
    variable cap_limits
    variable cap_smallest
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
        if {![regexp {^[A-Z]+$} $row] || [string length $row] != $columns} {
            error "cap_array: pattern row '$row' must be $columns capital letters"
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
        error "cap_array: an array without its tap ring has no dummies, got dummies $dummies"
    }

    # Below this side the wiring's share of a unit is too large for the
    # balance to hold the ratio row.
    set smallest [dict get $cap_smallest $dummies]
    foreach key {w l} {
        if {[set $key] < $smallest - 1e-9} {
            error "cap_array: $key must be at least $smallest um with dummies $dummies, got '[dict get $parameters $key]'"
        }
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
    variable cap_mim_inset
    variable cap_top_over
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
    set stub_x1 [expr {$cap_mim_inset + $w / 2.0 - $cap_stub / 2.0}]
    set left_x2 [expr {-$cap_spine_gap}]
    set right_x1 [expr {$array_x + $cap_spine_gap}]
    set edge [expr {$cap_track_margin + $cap_finger / 2.0}]
    return [dict create w $w l $l channel $channel pitch_x $pitch_x pitch_y $pitch_y \
                plate_y $plate_y grid_rows $grid_rows grid_columns $grid_columns \
                array_x $array_x array_y [expr {($grid_rows - 1) * $pitch_y + $plate_y}] \
                stub_x1 $stub_x1 stub_x2 [expr {$stub_x1 + $cap_stub}] \
                top_x2 [expr {$w + $cap_top_over}] \
                left_x1 [expr {$left_x2 - $cap_spine}] left_x2 $left_x2 \
                right_x1 $right_x1 right_x2 [expr {$right_x1 + $cap_spine}] \
                upper_track [expr {-$edge}] lower_track [expr {$plate_y + $edge}]]
}

# Channel k runs below core row k
proc pastrel::cap_array_track_y {frame dummies k track} {
    set pitch_y [dict get $frame pitch_y]
    if {$track eq "upper"} {
        return [expr {($k + $dummies) * $pitch_y + [dict get $frame upper_track]}]
    }
    return [expr {($k + $dummies - 1) * $pitch_y + [dict get $frame lower_track]}]
}

# DRAWING

proc pastrel::cap_array {parameters} {
    set default cap_array
    if {![catch {dict get $parameters rows} rows] && ![catch {dict get $parameters columns} columns]
        && [string is integer -strict $rows] && [string is integer -strict $columns]} {
        set default cap_array_${rows}x$columns
    }
    return [naming cap_array [cell_name $parameters $default] [list cap_array_cell $parameters]]
}

proc pastrel::cap_array_cell {parameters} {
    set checked [cap_array_check $parameters]
    cap_array_balanced $checked
    return [cap_array_draw $checked]
}

proc pastrel::cap_array_draw {checked} {
    dict with checked {}
    set frame [cap_array_frame $rows $columns $w $l $dummies]

    new_cell cap_array $name
    cap_array_units $checked $frame
    set spines [cap_array_wiring $checked $frame]
    set corner [cap_array_ring $checked $frame]
    cap_array_pins $checked $frame $spines $corner
    cap_array_properties $checked
    select top cell
    return $name
}

proc pastrel::cap_array_units {checked frame} {
    variable cap_bridge
    variable cap_strip_x1
    variable cap_tie
    variable cap_tie_overlap
    variable cap_tie_strip

    dict with checked {}
    dict with frame {}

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
    if {!$dummies} {
        return
    }
    set tie_y1 [expr {$plate_y / 2.0 - $cap_tie / 2.0}]
    for {set row 0} {$row < $grid_rows} {incr row} {
        for {set column 0} {$column < $grid_columns} {incr column} {
            if {$row > 0 && $row <= $rows && $column > 0 && $column <= $columns} {
                continue
            }
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            rect metal4 [expr {$x + $w - $cap_tie_overlap}] [expr {$y + $tie_y1}] \
                [expr {$x + $w + $cap_strip_x1 + $cap_tie_strip}] [expr {$y + $tie_y1 + $cap_tie}]
        }
    }
}

# Stubs, fingers and spines of the plan. Returns each group's spine.
proc pastrel::cap_array_wiring {checked frame} {
    variable cap_top_inset
    variable cap_top_over
    variable cap_finger
    variable cap_track_margin
    variable cap_stub_overlap

    dict with checked {}
    dict with frame {}
    lassign [dict get $plan sides] left right
    set top_y1 [expr {$cap_top_inset + $cap_stub_overlap}]
    set top_y2 [expr {$l + $cap_top_over - $cap_stub_overlap}]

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
    return $spines
}

# Guard ring clear of the spines and of any outer channel. Returns its
# outer corners, or nothing when the array has no ring.
proc pastrel::cap_array_ring {checked frame} {
    variable cap_ring_gap
    variable cap_ring_width

    dict with checked {}
    dict with frame {}
    if {!$ring} {
        return {}
    }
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
    return [substrate_ring [expr {$left_x1 - $cap_ring_gap}] \
                [expr {-$below - $cap_ring_gap}] \
                [expr {$right_x2 + $cap_ring_gap}] \
                [expr {$array_y + $above + $cap_ring_gap}] $cap_ring_width]
}

proc pastrel::cap_array_pins {checked frame spines corner} {
    variable cap_bridge
    variable cap_ring_width
    variable cap_pin_offset

    dict with checked {}
    dict with frame {}
    set index 0
    foreach group $groups {
        pin $group metal4 [incr index] {*}[dict get $spines $group]
    }
    pin BOT metal3 [incr index] 0 [expr {$pitch_y - $channel}] $cap_bridge $pitch_y
    if {$ring} {
        lassign $corner ring_x1 ring_y1
        set pin_x1 [expr {$ring_x1 + $cap_pin_offset}]
        pin VSS metal1 [incr index] $pin_x1 $ring_y1 \
            [expr {$pin_x1 + $cap_ring_width}] [expr {$ring_y1 + $cap_ring_width}]
    }
}

# PROPERTIES

proc pastrel::cap_array_properties {checked} {
    dict with checked {}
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
        lappend routing $group [format %.3f [dict get $plan lengths $group]]
    }
    property parameters [list rows $rows columns $columns w $w l $l \
                             pattern $pattern dummies $dummies ring $ring]
    property centroids $centroids
    property routing $routing
}
