namespace eval pastrel {
    # Kit resistor widths, with the metal1 inset of the kit's contact heads
    variable res_widths {
        0.35 {device sky130_fd_pr__res_xhigh_po_0p35 head_inset 0.05}
        0.69 {device sky130_fd_pr__res_xhigh_po_0p69 head_inset 0.05}
        1.41 {device sky130_fd_pr__res_xhigh_po_1p41 head_inset 0.05}
        2.85 {device sky130_fd_pr__res_xhigh_po_2p85 head_inset 0.02}
        5.73 {device sky130_fd_pr__res_xhigh_po_5p73 head_inset 0.02}
    }

    # Drawn geometry of a segment: each contact head is 2.16 um long, the
    # body between them l - 0.16, so a segment is l + 4.16 tall.
    variable res_extra 4.16
    variable res_gap 0.5
    variable res_level 0.6
    variable res_minimum_length 0.5
}

proc pastrel::res_array_check {parameters} {
    variable res_widths
    variable res_minimum_length
    variable grid

    check_keys res_array $parameters {groups w l pattern dummies ring name} {groups w l}

    # GROUPS
    set groups [dict get $parameters groups]
    if {[catch {dict size $groups} count] || $count < 1} {
        error "res_array: groups must name each resistor with its unit count, got '$groups'"
    }
    if {[llength $groups] != 2 * $count} {
        error "res_array: each group may be named only once, got '$groups'"
    }
    foreach {group units} $groups {
        if {![regexp {^[A-C]$|^[E-Z]$} $group]} {
            error "res_array: group '$group' must be one capital letter other than D"
        }
        if {![regexp {^[1-9][0-9]*$} $units]} {
            error "res_array: group $group needs a positive integer unit count, got '$units'"
        }
    }

    # UNIT
    set w [dict get $parameters w]
    if {![regexp {^[0-9]+(\.[0-9]*)?$} $w] || ![dict exists $res_widths [format %.2f $w]]
        || abs($w - [format %.2f $w]) > 1e-9} {
        error "res_array: w must be one of the kit widths [dict keys $res_widths], got '$w'"
    }
    set w [format %.2f $w]
    set l [dict get $parameters l]
    if {![regexp {^[0-9]+(\.[0-9]*)?$} $l] || $l < $res_minimum_length} {
        error "res_array: l must be a length of at least $res_minimum_length um, got '$l'"
    }
    if {abs($l / $grid - round($l / $grid)) > 1e-6} {
        error "res_array: l must lie on the $grid um grid, got '$l'"
    }
    set l [snap $l]

    # PATTERN AND ENDS
    set pattern interdigitated
    if {[dict exists $parameters pattern]} {
        set pattern [dict get $parameters pattern]
    }
    if {$pattern ni {interdigitated centroid}} {
        error "res_array: pattern must be interdigitated or centroid, got '$pattern'"
    }
    set dummies 1
    if {[dict exists $parameters dummies]} {
        set dummies [dict get $parameters dummies]
    }
    if {![regexp {^[1-9][0-9]*$} $dummies]} {
        error "res_array: dummies must be at least one at each end, got '$dummies'"
    }
    set ring 1
    if {[dict exists $parameters ring]} {
        set ring [dict get $parameters ring]
    }
    if {$ring ni {0 1}} {
        error "res_array: ring must be 0 or 1, got '$ring'"
    }
    set name res_array
    if {[dict exists $parameters name]} {
        set name [dict get $parameters name]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "res_array: bad cell name '$name'"
    }

    set order [res_order $groups $pattern]
    return [dict create groups $groups w $w l $l pattern $pattern \
                dummies $dummies ring $ring name $name order $order]
}

# Spreads each group's units evenly along the row by always taking the group
# furthest behind its share. Where that row is not symmetric, the centroid
# pattern spreads half of each count and mirrors it, with at most one odd
# group in the middle.
proc pastrel::res_spread {groups} {
    set total 0
    foreach {group units} $groups {
        incr total $units
    }
    set placed [dict map {group units} $groups {set units 0}]
    set order {}
    for {set index 0} {$index < $total} {incr index} {
        set best {}
        set best_deficit -inf
        foreach {group units} $groups {
            set deficit [expr {double($units) * ($index + 1) / $total - [dict get $placed $group]}]
            if {$deficit > $best_deficit + 1e-9} {
                set best $group
                set best_deficit $deficit
            }
        }
        dict incr placed $best
        append order $best
    }
    return $order
}

proc pastrel::res_order {groups pattern} {
    set spread [res_spread $groups]
    if {$pattern eq "interdigitated" || $spread eq [string reverse $spread]} {
        return $spread
    }
    set odd {}
    set halves {}
    foreach {group units} $groups {
        if {$units % 2} {
            lappend odd $group
        }
        dict set halves $group [expr {$units / 2}]
    }
    if {[llength $odd] > 1} {
        error "res_array: a common centroid needs at most one group with an odd count, got [join $odd {, }]"
    }
    set halves [dict filter $halves value {[1-9]*}]
    set half [expr {[dict size $halves] ? [res_spread $halves] : ""}]
    return "$half[join $odd {}][string reverse $half]"
}

# Track levels count outward from the heads, and the ports end one level
# beyond the last jumper.
proc pastrel::res_level_y {end level height} {
    variable res_level
    if {$end eq "bottom"} {
        return [expr {-$res_level * ($level + 1)}]
    }
    return [expr {$height + $res_level * ($level + 1)}]
}

proc pastrel::res_array {parameters} {
    variable res_widths
    variable res_extra
    variable res_gap
    variable res_level
    set checked [res_array_check $parameters]
    dict with checked {}
    set device [dict get $res_widths $w device]
    set head_inset [dict get $res_widths $w head_inset]

    set row "[string repeat D $dummies]$order[string repeat D $dummies]"
    set pitch [expr {$w + $res_gap}]
    set height [expr {$l + $res_extra}]
    set stub [expr {min(0.3, $w - 2 * $head_inset)}]

    new_cell res_array $name

    # SEGMENTS
    for {set column 0} {$column < [string length $row]} {incr column} {
        set x [expr {$column * $pitch}]
        place_box $x 0 $x 0
        magic::gencell sky130::$device r_c$column w $w l $l guard 0
        select clear
    }

    # SERIES CHAINS
    # Each group runs up its first segment, then alternates ends. A jumper
    # is a metal2 track on its own level beyond the heads.
    set jumpers {bottom {} top {}}
    set ports {}
    foreach {group units} $groups {
        set columns {}
        for {set column 0} {$column < [string length $row]} {incr column} {
            if {[string index $row $column] eq $group} {
                lappend columns $column
            }
        }
        lappend ports [list ${group}1 bottom [lindex $columns 0]]
        for {set index 0} {$index < [llength $columns] - 1} {incr index} {
            set end [expr {$index % 2 ? "bottom" : "top"}]
            dict lappend jumpers $end [lrange $columns $index $index+1]
        }
        set last_end [expr {[llength $columns] % 2 ? "top" : "bottom"}]
        lappend ports [list ${group}2 $last_end [lindex $columns end]]
    }

    # TRACK LEVELS
    # Jumpers that do not overlap share a level.
    set levels {bottom {} top {}}
    set level_count {bottom 0 top 0}
    foreach end {bottom top} {
        set ends {}
        foreach jumper [lsort -integer -index 0 [dict get $jumpers $end]] {
            lassign $jumper left right
            set level 0
            while {$level < [llength $ends] && [lindex $ends $level] >= $left} {
                incr level
            }
            lset ends $level $right
            dict lappend levels $end [list $left $right $level]
        }
        dict set level_count $end [llength $ends]
    }

    foreach end {bottom top} {
        if {[dict get $level_count $end] > 20} {
            error "res_array: more than 20 jumper levels at the $end end"
        }
    }

    foreach end {bottom top} {
        set head_y [expr {$end eq "bottom" ? 1.0 : $height - 1.0}]
        foreach jumper [dict get $levels $end] {
            lassign $jumper left right level
            set y [res_level_y $end $level $height]
            set x_left [expr {$left * $pitch + $w / 2.0}]
            set x_right [expr {$right * $pitch + $w / 2.0}]
            foreach x [list $x_left $x_right] {
                wire_vertical metal1 $x [expr {min($head_y, $y - 0.16)}] \
                    [expr {max($head_y, $y + 0.16)}] $stub
                via1 $x $y
            }
            wire_horizontal metal2 $y [expr {$x_left - 0.16}] [expr {$x_right + 0.16}] 0.32
        }
    }

    # PORTS
    set pin_index 1
    set port_names {}
    foreach port $ports {
        lassign $port port_name end column
        set y [res_level_y $end [dict get $level_count $end] $height]
        set head_y [expr {$end eq "bottom" ? 1.0 : $height - 1.0}]
        set x [expr {$column * $pitch + $w / 2.0}]
        wire_vertical metal1 $x [expr {min($head_y, $y - 0.16)}] [expr {max($head_y, $y + 0.16)}] $stub
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        pin $port_name metal1 $pin_index [expr {$x - 0.16}] [expr {$y - 0.16}] \
            [expr {$x + 0.16}] [expr {$y + 0.16}]
        lappend port_names $port_name
        incr pin_index
    }

    # DUMMIES
    # A metal1 strap over each dummy shorts its ends, and its bottom runs to
    # VSS.
    set bottom_y [expr {[res_level_y bottom [dict get $level_count bottom] $height] - $res_level}]
    set dummy_columns {}
    for {set column 0} {$column < [string length $row]} {incr column} {
        if {[string index $row $column] eq "D"} {
            lappend dummy_columns $column
        }
    }
    set width_total [expr {([string length $row] - 1) * $pitch + $w}]
    set top_y [expr {[res_level_y top [dict get $level_count top] $height] + $res_level}]
    if {$ring} {
        set outer [substrate_ring -1.0 [expr {$bottom_y - 0.3}] \
                       [expr {$width_total + 1.0}] [expr {$top_y + 0.3}]]
        set tie_y [expr {$bottom_y - 0.3}]
    } else {
        set tie_y $bottom_y
        wire_horizontal metal2 $bottom_y -0.16 [expr {$width_total + 0.16}] 0.32
    }
    foreach column $dummy_columns {
        set x [expr {$column * $pitch + $w / 2.0}]
        wire_vertical metal1 $x $tie_y [expr {$height - 1.0}] $stub
        if {!$ring} {
            via1 $x $bottom_y
        }
    }
    if {$ring} {
        lassign $outer ring_x1 ring_y1
        pin VSS metal1 $pin_index [expr {$ring_x1 + 0.3}] $ring_y1 \
            [expr {$ring_x1 + 0.9}] [expr {$ring_y1 + 0.6}]
    } else {
        pin VSS metal2 $pin_index -0.16 [expr {$bottom_y - 0.16}] 0.16 [expr {$bottom_y + 0.16}]
    }

    property parameters [list groups $groups w $w l $l pattern $pattern \
                             dummies $dummies ring $ring order $row]
    select top cell
    return $name
}
