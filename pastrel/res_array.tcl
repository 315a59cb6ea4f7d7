namespace eval pastrel {
    # Kit resistor widths, with the metal1 inset of the kit's contact heads,
    # the shortest segment, the least resistance of a segment at the fast
    # corner and 37 C (slope * l + offset, in ohm), and the wiring that Magic
    # extracts at the first track level (in ohm): a port at either end, and a
    # jumper at either end without taps or at the bottom with taps. The kit's
    # own lmin of 0.50 draws a body of 0.34 um, which fails P+poly.1a
    # (0.35 um) in Magic's rules, so every width starts at 0.51.
    variable res_widths {
        0.35 {device sky130_fd_pr__res_xhigh_po_0p35 head_inset 0.05 minimum_length 0.51
              slope 6269 offset -178 port {bottom 17.39 top 17.21} jumper {bottom 43.78 top 43.42 tapped 43.78}}
        0.69 {device sky130_fd_pr__res_xhigh_po_0p69 head_inset 0.05 minimum_length 0.51
              slope 2681 offset -1 port {bottom 22.05 top 21.96} jumper {bottom 33.07 top 52.93 tapped 53.11}}
        1.41 {device sky130_fd_pr__res_xhigh_po_1p41 head_inset 0.05 minimum_length 0.51
              slope 1255 offset 42 port {bottom 10.93 top 10.89} jumper {bottom 21.06 top 30.78 tapped 30.87}}
        2.85 {device sky130_fd_pr__res_xhigh_po_2p85 head_inset 0.02 minimum_length 0.51
              slope 608 offset 40 port {bottom 5.55 top 5.53} jumper {bottom 15.25 top 20.06 tapped 20.10}}
        5.73 {device sky130_fd_pr__res_xhigh_po_5p73 head_inset 0.02 minimum_length 0.51
              slope 299 offset 28 port {bottom 2.90 top 2.89} jumper {bottom 12.38 top 14.78 tapped 14.80}}
    }

    # Drawn geometry of a segment: each contact head is 2.16 um long, the
    # body between them l - 0.16, so a segment is l + 4.16 tall.
    variable res_extra 4.16
    variable res_gap 0.5
    variable res_level 0.6

    # The kit draws the body about its centre on the 5 nm grid, so an odd
    # number of 5 nm steps comes out 5 nm longer than asked (l = 0.505
    # extracts as 0.51). Lengths are therefore held to 10 nm.
    variable res_length_grid 0.01

    # Wiring in series with the segments, at Magic's extraction values
    variable res_sheet 0.125         ;# metal1 and metal2, ohm per square
    variable res_track 0.32          ;# metal2 jumper width

    # Largest difference in wiring per unit between two resistors, as a
    # share of a segment. Half the ratio row, because the extraction gives
    # the wiring one value at every corner and temperature.
    variable res_wiring_share 0.0025
}

proc pastrel::res_array_check {parameters} {
    variable res_widths
    variable res_length_grid

    check_keys res_array $parameters {groups w l pattern dummies ring taps name} {groups w l}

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
    set minimum_length [dict get $res_widths $w minimum_length]
    if {![regexp {^[0-9]+(\.[0-9]*)?$} $l] || $l < $minimum_length - 1e-9} {
        error "res_array: l must be a length of at least $minimum_length um at w $w, got '$l'"
    }
    if {abs($l / $res_length_grid - round($l / $res_length_grid)) > 1e-6} {
        error "res_array: l must lie on the $res_length_grid um grid, got '$l'"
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

    # JUNCTION TAPS
    # Without a ring the metal2 VSS track runs below the bottom jumpers and
    # cuts off every way out to them, so taps need the ring.
    set taps 0
    if {[dict exists $parameters taps]} {
        set taps [dict get $parameters taps]
    }
    if {$taps ni {0 1}} {
        error "res_array: taps must be 0 or 1, got '$taps'"
    }
    if {$taps && !$ring} {
        error "res_array: taps 1 needs ring 1, got ring $ring"
    }
    set name res_array
    if {[dict exists $parameters name]} {
        set name [dict get $parameters name]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "res_array: bad cell name '$name'"
    }

    set order [res_order $groups $pattern]
    set row "[string repeat D $dummies]$order[string repeat D $dummies]"
    set plan [res_plan $groups $row $taps]

    # Magic extracts a bottom jumper without a junction port lower than the
    # same wire with one (by 20 ohm at w 0.69), so the bound takes the worse
    # of the two.
    set extracted [res_wiring $groups $w $plan [expr {$taps ? "tapped" : "bottom"}]]
    set tapped [res_wiring $groups $w $plan tapped]
    res_wiring_bound $groups $pattern $w $l [list $extracted $tapped] [dict get $parameters l]
    return [dict merge [dict create groups $groups w $w l $l pattern $pattern \
                            dummies $dummies ring $ring taps $taps name $name order $order row $row] $plan]
}

# WIRING

# Wiring of each port and jumper, by name, with the key of the table's value
# that it starts from and each bottom jumper taken as the given key of the
# width's jumpers. A port or a jumper at the first track level has the wiring
# of its width and end, each level further out adds a longer stub at each
# head, and a jumper adds its metal2 track.
proc pastrel::res_wiring_items {w plan bottom} {
    variable res_widths
    variable res_gap
    variable res_level
    variable res_sheet
    variable res_track

    set widths [dict get $res_widths $w]
    set stub [expr {min(0.3, $w - 2 * [dict get $widths head_inset])}]
    set pitch [expr {$w + $res_gap}]
    set per_level [expr {$res_sheet * $res_level / $stub}]
    set items {}
    foreach port [dict get $plan ports] {
        lassign $port port_name end
        set level [dict get $plan level_count $end]
        lappend items $port_name [list port $end [expr {[dict get $widths port $end] + $per_level * $level}]]
    }
    foreach end {bottom top} {
        set key [expr {$end eq "top" ? "top" : $bottom}]
        foreach jumper [dict get $plan levels $end] {
            lassign $jumper left right level junction
            set track [expr {$res_sheet * ($right - $left) * $pitch / $res_track}]
            lappend items $junction [list jumper $key [expr {[dict get $widths jumper $key]
                                                              + 2 * $per_level * $level + $track}]]
        }
    }
    return $items
}

# Wiring in series with each group, per unit
proc pastrel::res_wiring {groups w plan bottom} {
    set totals [dict map {group units} $groups {set units 0.0}]
    foreach {name item} [res_wiring_items $w $plan $bottom] {
        set group [string index $name 0]
        dict set totals $group [expr {[dict get $totals $group] + [lindex $item 2]}]
    }
    return [dict map {group total} $totals {expr {$total / [dict get $groups $group]}}]
}

# Holds the difference in wiring per unit between the most and the least
# wired group to a share of the least resistance of one segment, for each
# estimate of the wiring given. A single group is held against a bare kit
# segment, which the ratio bench puts beside it.
proc pastrel::res_wiring_bound {groups pattern w l estimates given} {
    variable res_widths
    variable res_wiring_share
    variable res_length_grid

    set spread -1
    foreach wiring $estimates {
        if {[catch {dict size $wiring} count] || $count == 0} {
            error "res_array: the wiring of each group must be a resistance, got '$wiring'"
        }
        dict for {group ohms} $wiring {
            if {![string is double -strict $ohms] || !($ohms >= 0)} {
                error "res_array: the wiring of group $group must be a resistance, got '$ohms'"
            }
        }
        set sorted [lsort -real -stride 2 -index 1 $wiring]
        lassign [lrange $sorted end-1 end] high high_ohms
        if {$count == 1} {
            lassign [list "a kit segment" 0.0] low low_ohms
        } else {
            lassign $sorted low low_ohms
        }
        if {$high_ohms - $low_ohms > $spread} {
            set spread [expr {$high_ohms - $low_ohms}]
            set most $high
            set least $low
        }
    }
    if {$spread < 0} {
        error "res_array: no estimate of the wiring to hold, got '$estimates'"
    }

    set slope [dict get $res_widths $w slope]
    set offset [dict get $res_widths $w offset]
    set segment [expr {$slope * $l + $offset}]
    if {$spread <= $res_wiring_share * $segment + 1e-9} {
        return
    }
    set steps [expr {($spread / $res_wiring_share - $offset) / $slope / $res_length_grid}]
    set shortest [format %.2f [expr {ceil($steps - 1e-6) * $res_length_grid}]]
    error [format "res_array: l must be at least %s um at w %s for groups {%s} %s, got '%s':\
        the wiring per unit of %s exceeds that of %s by %.2f ohm, over %s %% of a %.1f ohm\
        segment at the fast corner" $shortest $w $groups $pattern $given $most $least $spread \
        [expr {100 * $res_wiring_share}] $segment]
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

# Series chains and their jumpers along the row. Each group runs up its
# first segment, then alternates ends. A jumper is a metal2 track on its own
# level beyond the heads, and carries the junction G_k between unit k and
# unit k + 1. Jumpers that do not overlap share a level.
proc pastrel::res_plan {groups row taps} {
    set jumpers {bottom {} top {}}
    set ports {}
    set port_order {}
    foreach {group units} $groups {
        set columns {}
        for {set column 0} {$column < [string length $row]} {incr column} {
            if {[string index $row $column] eq $group} {
                lappend columns $column
            }
        }
        lappend ports [list ${group}1 bottom [lindex $columns 0]]
        lappend port_order ${group}1
        for {set index 0} {$index < [llength $columns] - 1} {incr index} {
            set end [expr {$index % 2 ? "bottom" : "top"}]
            set junction ${group}_[expr {$index + 1}]
            dict lappend jumpers $end [list {*}[lrange $columns $index $index+1] $junction]
            if {$taps} {
                lappend port_order $junction
            }
        }
        set last_end [expr {[llength $columns] % 2 ? "top" : "bottom"}]
        lappend ports [list ${group}2 $last_end [lindex $columns end]]
        lappend port_order ${group}2
    }
    lappend port_order VSS

    # TRACK LEVELS
    set levels {bottom {} top {}}
    set level_count {bottom 0 top 0}
    foreach end {bottom top} {
        set ends {}
        foreach jumper [lsort -integer -index 0 [dict get $jumpers $end]] {
            lassign $jumper left right junction
            set level 0
            while {$level < [llength $ends] && [lindex $ends $level] >= $left} {
                incr level
            }
            lset ends $level $right
            dict lappend levels $end [list $left $right $level $junction]
        }
        dict set level_count $end [llength $ends]
    }
    return [dict create ports $ports port_order $port_order levels $levels level_count $level_count]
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

# Returns the centre of a 0.32 um metal2 wire on the track from left to right
# that keeps the metal2 spacing of 0.14 um to every blocking span, or an
# empty string where there is none.
proc pastrel::res_way_out {left right blocks} {
    set keep [expr {0.16 + 0.14}]
    set free [list [list $left $right]]
    foreach block $blocks {
        lassign $block block_left block_right
        set remaining {}
        foreach interval $free {
            lassign $interval from to
            if {$block_right + $keep <= $from + 1e-9 || $block_left - $keep >= $to - 1e-9} {
                lappend remaining $interval
                continue
            }
            if {$block_left - $keep >= $from - 1e-9} {
                lappend remaining [list $from [expr {$block_left - $keep}]]
            }
            if {$block_right + $keep <= $to + 1e-9} {
                lappend remaining [list [expr {$block_right + $keep}] $to]
            }
        }
        set free $remaining
    }
    if {$free eq {}} {
        return ""
    }
    lassign [lindex $free 0] from to
    return [snap [expr {($from + $to) / 2.0}]]
}

proc pastrel::res_array {parameters} {
    return [naming res_array [cell_name $parameters res_array] [list res_array_cell $parameters]]
}

proc pastrel::res_array_cell {parameters} {
    variable res_widths
    variable res_extra
    variable res_gap
    variable res_level
    set checked [res_array_check $parameters]
    dict with checked {}
    set device [dict get $res_widths $w device]
    set head_inset [dict get $res_widths $w head_inset]

    set pitch [expr {$w + $res_gap}]
    set height [expr {$l + $res_extra}]
    set stub [expr {min(0.3, $w - 2 * $head_inset)}]

    foreach end {bottom top} {
        if {[dict get $level_count $end] > 20} {
            error "res_array: more than 20 jumper levels at the $end end"
        }
    }

    # JUNCTION PINS
    # A parent reaches each junction with its own metal2, straight outward
    # from the track, so the pin sits where no track further out crosses
    # that path.
    set tap_pins {}
    if {$taps} {
        foreach end {bottom top} {
            foreach jumper [dict get $levels $end] {
                lassign $jumper left right level junction
                set blocks {}
                foreach other [dict get $levels $end] {
                    lassign $other other_left other_right other_level
                    if {$other_level > $level} {
                        lappend blocks [list [expr {$other_left * $pitch + $w / 2.0 - 0.16}] \
                                            [expr {$other_right * $pitch + $w / 2.0 + 0.16}]]
                    }
                }
                set x [res_way_out [expr {$left * $pitch + $w / 2.0}] \
                           [expr {$right * $pitch + $w / 2.0}] $blocks]
                if {$x eq ""} {
                    error "res_array: junction $junction has no way out past the jumpers at the $end end"
                }
                dict set tap_pins $junction [list $x [res_level_y $end $level $height]]
            }
        }
    }

    new_cell res_array $name

    # SEGMENTS
    for {set column 0} {$column < [string length $row]} {incr column} {
        set x [expr {$column * $pitch}]
        place_box $x 0 $x 0
        magic::gencell sky130::$device r_c$column w $w l $l guard 0
        select clear
    }

    # JUMPERS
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
    foreach port $ports {
        lassign $port port_name end column
        set y [res_level_y $end [dict get $level_count $end] $height]
        set head_y [expr {$end eq "bottom" ? 1.0 : $height - 1.0}]
        set x [expr {$column * $pitch + $w / 2.0}]
        wire_vertical metal1 $x [expr {min($head_y, $y - 0.16)}] [expr {max($head_y, $y + 0.16)}] $stub
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        pin $port_name metal1 [expr {[lsearch -exact $port_order $port_name] + 1}] \
            [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    dict for {junction place} $tap_pins {
        lassign $place x y
        pin $junction metal2 [expr {[lsearch -exact $port_order $junction] + 1}] \
            [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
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
        pin VSS metal1 [llength $port_order] [expr {$ring_x1 + 0.3}] $ring_y1 \
            [expr {$ring_x1 + 0.9}] [expr {$ring_y1 + 0.6}]
    } else {
        pin VSS metal2 [llength $port_order] -0.16 [expr {$bottom_y - 0.16}] 0.16 [expr {$bottom_y + 0.16}]
    }

    property parameters [list groups $groups w $w l $l pattern $pattern \
                             dummies $dummies ring $ring taps $taps order $row]
    select top cell
    return $name
}
