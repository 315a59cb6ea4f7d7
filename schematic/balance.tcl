# CAPACITOR ARRAY BALANCE

# The writer plans the top-plate routing of a capacitor array as the layout
# does, from the same geometry and fitted weights, to refuse the same
# unbalanced plans with the same words. It keeps its own copy of the
# geometry, the weights, the card's unit and the limits, and
# tests/cap_array.test holds the copies equal.
namespace eval balance {
    # Geometry of a unit and its routing channel, in um
    variable plate {x 1.86 y 0.4}        ;# bottom plate beyond w and l
    variable top {inset 0.395 over 0.005}
    variable mim_inset 0.2
    variable stub 1.0
    variable finger 0.5
    variable margin 0.35                 ;# track to plate
    variable track_gap 1.0
    variable spine 1.0
    variable spine_gap 0.4
    variable bridge 0.5                  ;# bottom plate across a channel

    # Weights of the routing capacitance into BOT, in fF per um of wire or
    # of a unit's side, with dummies and without, as fitted by make
    # cap-weights
    variable weights {
        1 {finger 0.0999 near_own -0.0373 near_other -0.0341 near_dummy 0.0316 shade -0.0153
           far_own -0.0480 far_other -0.0340 far_dummy -0.0018 beside -0.0350 beside_own -0.0318
           outer -0.0346 bridge 0.1968 spine_left 0.1004 spine_right 0.1132 spine_open -0.1114
           edge_column 0 edge_row 0}
        0 {finger 0.0130 near_own 0.0210 near_other 0.0234 near_dummy 0 shade -0.0024
           far_own -0.0015 far_other -0.0037 far_dummy 0 beside -0.0034 beside_own -0.0048
           outer -0.0015 bridge 0.3274 spine_left 0.0318 spine_right 0.1066 spine_open -0.0346
           edge_column -0.0952 edge_row -0.0017}
    }
    # The card's unit at the typical corner, in fF per um2 of w and l, each
    # grown by the perimeter term in um, and the largest routing difference
    # per unit of a balanced plan, in % of that unit, with dummies and without
    variable unit {area 2.0 grow 0.15}
    variable limit {1 0.05 0 0.25}
}

# Positions on the 5 nm grid, written to the nanometre
proc balance::grid {value} {
    return [format %.3f [expr {round(double($value) / 0.005) * 0.005}]]
}

# GEOMETRY

proc balance::geometry {rows columns w l dummies} {
    variable plate
    variable top
    variable mim_inset
    variable stub
    variable finger
    variable margin
    variable track_gap
    variable spine
    variable spine_gap

    set channel [expr {2 * ($margin + $finger) + $track_gap}]
    set across [expr {$w + [dict get $plate x]}]
    set height [expr {$l + [dict get $plate y]}]
    set total_columns [expr {$columns + 2 * $dummies}]
    set width [expr {$total_columns * $across}]
    set stub_left [expr {$mim_inset + $w / 2.0 - $stub / 2.0}]
    set offset [expr {$margin + $finger / 2.0}]
    return [dict create rows $rows w $w l $l dummies $dummies across $across height $height \
                up [expr {$height + $channel}] channel $channel \
                total_rows [expr {$rows + 2 * $dummies}] total_columns $total_columns width $width \
                stub_left $stub_left stub_right [expr {$stub_left + $stub}] \
                top_left [dict get $top inset] top_right [expr {$w + [dict get $top over]}] \
                outer_left [expr {-$spine_gap - $spine}] inner_left [expr {-$spine_gap}] \
                inner_right [expr {$width + $spine_gap}] outer_right [expr {$width + $spine_gap + $spine}] \
                upper_offset [expr {-$offset}] lower_offset [expr {$height + $offset}]]
}

# Height of a track of channel k, which runs below core row k
proc balance::track_height {geometry k track} {
    set up [dict get $geometry up]
    set dummies [dict get $geometry dummies]
    if {$track eq "upper"} {
        return [expr {($k + $dummies) * $up + [dict get $geometry upper_offset]}]
    }
    return [expr {($k + $dummies - 1) * $up + [dict get $geometry lower_offset]}]
}

# Top plates of grid row k as owner, left and right, a dummy owned by none
proc balance::plates {geometry pattern k} {
    set result {}
    if {$k < 0 || $k >= [dict get $geometry total_rows]} {
        return $result
    }
    set dummies [dict get $geometry dummies]
    set core_row [expr {$k - $dummies}]
    set core_columns [expr {[dict get $geometry total_columns] - 2 * $dummies}]
    for {set column 0} {$column < [dict get $geometry total_columns]} {incr column} {
        set core_column [expr {$column - $dummies}]
        set owner ""
        if {$core_row >= 0 && $core_row < [llength $pattern] && $core_column >= 0 && $core_column < $core_columns} {
            set owner [string index [lindex $pattern $core_row] $core_column]
        }
        set left [expr {$column * [dict get $geometry across]}]
        lappend result $owner [expr {$left + [dict get $geometry top_left]}] \
            [expr {$left + [dict get $geometry top_right]}]
    }
    return $result
}

proc balance::shared {a1 a2 b1 b2} {
    return [expr {max(0.0, min($a2, $b2) - max($a1, $b1))}]
}

# SIDES

# The left group's wires run rightward from the left spine on the upper
# track of their row, and the right group's leftward from the right spine on
# the lower track of the channel above their row.
proc balance::side {geometry side} {
    if {$side eq "left"} {
        return [dict create sign 1 spine [dict get $geometry outer_left] inner [dict get $geometry inner_left] \
                    edge [dict get $geometry width] stub [dict get $geometry stub_right] \
                    pick end below 0 track upper]
    }
    return [dict create sign -1 spine [dict get $geometry outer_right] inner [dict get $geometry inner_right] \
                edge 0.0 stub [dict get $geometry stub_left] pick 0 below 1 track lower]
}

# A wire holds its spine end and its free end as x1 and x2, whichever side
# it is on, with the free end's starting place and its farthest reach.
proc balance::wire {geometry group side channel track x} {
    set way [side $geometry $side]
    set wire [dict create group $group side $side channel $channel track $track start $x reach [dict get $way edge]]
    if {[dict get $way sign] > 0} {
        return [dict merge $wire [dict create x1 [dict get $way spine] x2 $x]]
    }
    return [dict merge $wire [dict create x1 $x x2 [dict get $way spine]]]
}

proc balance::free_end {wire} {
    return [dict get $wire [expr {[dict get $wire side] eq "left" ? "x2" : "x1"}]]
}

# The one of two places that lies nearer the spine of a side of this sign
proc balance::closer {sign a b} {
    if {$sign > 0} {
        return [expr {min($a, $b)}]
    }
    return [expr {max($a, $b)}]
}

# The wire on the other track of the same channel, if any
proc balance::neighbour {wires index} {
    set channel [dict get [lindex $wires $index] channel]
    set track [dict get [lindex $wires $index] track]
    for {set other 0} {$other < [llength $wires]} {incr other} {
        set candidate [lindex $wires $other]
        if {$other != $index && [dict get $candidate channel] == $channel
            && [dict get $candidate track] ne $track} {
            return $candidate
        }
    }
    return {}
}

# A free end stops where the other group's wire across the channel begins.
proc balance::clip {geometry wires} {
    set result {}
    for {set index 0} {$index < [llength $wires]} {incr index} {
        set wire [lindex $wires $index]
        set other [neighbour $wires $index]
        if {$other ne {} && [dict get $other group] ne [dict get $wire group]} {
            set sign [dict get [side $geometry [dict get $wire side]] sign]
            set stop [closer $sign [dict get $wire reach] [free_end $other]]
            dict set wire reach [closer [expr {-$sign}] [dict get $wire start] $stop]
        }
        lappend result $wire
    }
    return $result
}

# Moves the free end of each listed wire by distance from its start, no
# further than its reach
proc balance::lengthen {geometry wires listed distance} {
    foreach index $listed {
        set wire [lindex $wires $index]
        set sign [dict get [side $geometry [dict get $wire side]] sign]
        set end [grid [closer $sign [dict get $wire reach] [expr {[dict get $wire start] + $sign * $distance}]]]
        dict set wire [expr {$sign > 0 ? "x2" : "x1"}] $end
        lset wires $index $wire
    }
    return $wires
}

# COST

# Routing capacitance of both groups into BOT, in fF. Each term is
# added to its group's sum as it is found, in the layout's order, so that
# both come to the same bits.
proc balance::weigh {geometry pattern left right wires} {
    variable weights
    variable finger
    variable bridge
    set weight [dict get $weights [dict get $geometry dummies]]
    set cost [dict create $left 0.0 $right 0.0]
    set heights [dict create $left {} $right {}]

    for {set index 0} {$index < [llength $wires]} {incr index} {
        set wire [lindex $wires $index]
        set group [dict get $wire group]
        set x1 [dict get $wire x1]
        set x2 [dict get $wire x2]
        set opposite [expr {$group eq $left ? $right : $left}]
        set row [expr {[dict get $wire channel] + [dict get $geometry dummies]}]
        if {[dict get $wire track] eq "upper"} {
            lassign [list $row [expr {$row - 1}]] near far
        } else {
            lassign [list [expr {$row - 1}] $row] near far
        }
        dict lappend heights $group [track_height $geometry [dict get $wire channel] [dict get $wire track]]
        dict set cost $group [expr {[dict get $cost $group] + [dict get $weight finger] * ($x2 - $x1)}]

        # alongside the near row; the opposite group's plates there are
        # shaded from BOT
        foreach {owner from to} [plates $geometry $pattern $near] {
            set along [shared $x1 $x2 $from $to]
            if {$owner eq $group} {
                dict set cost $group [expr {[dict get $cost $group] + [dict get $weight near_own] * $along}]
            } elseif {$owner eq $opposite} {
                dict set cost $group [expr {[dict get $cost $group] + [dict get $weight near_other] * $along}]
                dict set cost $opposite [expr {[dict get $cost $opposite] + [dict get $weight shade] * $along}]
            } else {
                dict set cost $group [expr {[dict get $cost $group] + [dict get $weight near_dummy] * $along}]
            }
        }

        # across the channel
        set gaps [list $x1 $x2]
        set other [neighbour $wires $index]
        if {$other ne {}} {
            set key [expr {[dict get $other group] eq $group ? "beside_own" : "beside"}]
            set along [shared $x1 $x2 [dict get $other x1] [dict get $other x2]]
            dict set cost $group [expr {[dict get $cost $group] + [dict get $weight $key] * $along}]
            set gaps [list $x1 [expr {min($x2, [dict get $other x1])}] [expr {max($x1, [dict get $other x2])}] $x2]
        }
        if {min($near, $far) < 0 || max($near, $far) >= [dict get $geometry total_rows]} {
            dict set cost $group [expr {[dict get $cost $group] + [dict get $weight outer] * ($x2 - $x1)}]
        } else {
            # over the bridges of the bottom plate
            set along [shared $x1 $x2 0.0 $bridge]
            for {set column 1} {$column <= [dict get $geometry total_columns]} {incr column} {
                set edge [expr {$column * [dict get $geometry across]}]
                set along [expr {$along + [shared $x1 $x2 [expr {$edge - $bridge}] $edge]}]
            }
            dict set cost $group [expr {[dict get $cost $group] + [dict get $weight bridge] * $along}]
        }
        foreach {from to} $gaps {
            if {$to <= $from} {
                continue
            }
            foreach {owner start end} [plates $geometry $pattern $far] {
                if {$owner eq $group} {
                    set key far_own
                } elseif {$owner eq ""} {
                    set key far_dummy
                } else {
                    set key far_other
                }
                set along [shared $from $to $start $end]
                dict set cost $group [expr {[dict get $cost $group] + [dict get $weight $key] * $along}]
            }
        }
    }

    # An array without dummies has no strip beside its first column and no
    # wire beyond its outer rows.
    if {![dict get $geometry dummies]} {
        set last [expr {[llength $pattern] - 1}]
        for {set row 0} {$row <= $last} {incr row} {
            set letters [lindex $pattern $row]
            set first [string index $letters 0]
            dict set cost $first [expr {[dict get $cost $first] + [dict get $weight edge_column] * [dict get $geometry l]}]
            if {$row == 0 || $row == $last} {
                foreach letter [split $letters ""] {
                    dict set cost $letter [expr {[dict get $cost $letter] + [dict get $weight edge_row] * [dict get $geometry w]}]
                }
            }
        }
    }

    # spines, then again where they pass a channel
    foreach group [list $left $right] key {spine_left spine_right} {
        set low [expr {[tcl::mathfunc::min {*}[dict get $heights $group]] - $finger / 2.0}]
        set high [expr {[tcl::mathfunc::max {*}[dict get $heights $group]] + $finger / 2.0}]
        dict set cost $group [expr {[dict get $cost $group] + [dict get $weight $key] * ($high - $low)}]
        set beside 0.0
        for {set k 0} {$k <= [dict get $geometry total_rows]} {incr k} {
            set top [expr {$k * [dict get $geometry up]}]
            set beside [expr {$beside + [shared $low $high [expr {$top - [dict get $geometry channel]}] $top]}]
        }
        dict set cost $group [expr {[dict get $cost $group] + [dict get $weight spine_open] * $beside}]
    }
    return $cost
}

# Wiring per unit of the lighter group less that of the heavier one
proc balance::shortfall {state wires} {
    dict with state {}
    set cost [weigh $geometry $pattern $left $right $wires]
    set heavy [expr {$light eq $left ? $right : $left}]
    return [expr {[dict get $cost $light] / [dict get $units $light]
                  - [dict get $cost $heavy] / [dict get $units $heavy]}]
}

# PLAN

# Lengthens the listed wires alike until both groups carry the same wiring
# per unit, or as far as they reach
proc balance::even_out {state wires listed} {
    set geometry [dict get $state geometry]
    set most 0.0
    foreach index $listed {
        set wire [lindex $wires $index]
        set most [expr {max($most, abs([dict get $wire reach] - [dict get $wire start]))}]
    }
    set longest [lengthen $geometry $wires $listed $most]
    if {[shortfall $state $longest] <= 0} {
        return $longest
    }
    set short 0.0
    set long $most
    for {set step 0} {$step < 40} {incr step} {
        set half [expr {($short + $long) / 2.0}]
        if {[shortfall $state [lengthen $geometry $wires $listed $half]] < 0} {
            set short $half
        } else {
            set long $half
        }
    }
    set under [lengthen $geometry $wires $listed $short]
    set over [lengthen $geometry $wires $listed $long]
    if {abs([shortfall $state $under]) <= abs([shortfall $state $over])} {
        return $under
    }
    return $over
}

# One way round: left takes the left spine and right the right one
proc balance::route {geometry pattern left right} {
    set rows [llength $pattern]
    set dummies [dict get $geometry dummies]
    set wires {}
    set units [dict create $left 0 $right 0]
    for {set row 0} {$row < $rows} {incr row} {
        set letters [split [lindex $pattern $row] ""]
        foreach group [list $left $right] side {left right} {
            set places [lsearch -all -exact $letters $group]
            if {![llength $places]} {
                continue
            }
            set way [side $geometry $side]
            set x [expr {([lindex $places [dict get $way pick]] + $dummies) * [dict get $geometry across]
                         + [dict get $way stub]}]
            lappend wires [wire $geometry $group $side [expr {$row + [dict get $way below]}] [dict get $way track] $x]
            dict incr units $group [llength $places]
        }
    }
    set wires [clip $geometry $wires]

    # The group with less wiring per unit is the light one, the left one
    # where both carry the same.
    set state [dict create geometry $geometry pattern $pattern left $left right $right units $units light $left]
    set cost [weigh $geometry $pattern $left $right $wires]
    set light_side left
    if {[dict get $cost $right] / [dict get $units $right] < [dict get $cost $left] / [dict get $units $left]} {
        set light_side right
        dict set state light $right
    }
    set light [dict get $state light]
    set heavy_side [expr {$light_side eq "left" ? "right" : "left"}]
    set heavy [expr {$light eq $left ? $right : $left}]
    set listed {}
    for {set index 0} {$index < [llength $wires]} {incr index} {
        if {[dict get [lindex $wires $index] group] eq $light} {
            lappend listed $index
        }
    }
    set wires [even_out $state $wires $listed]

    # Free tracks for dead-end balance wires of the light group, in order:
    # beside the dummy rows, inside the ring of dummies and outside it, the
    # left group taking the lower track of each pair first, and then beside
    # rows without the heavy group.
    set pairs [list [list 0 lower $rows upper]]
    if {$dummies} {
        lappend pairs [list -1 upper [expr {$rows + 1}] lower] [list -1 lower [expr {$rows + 1}] upper]
    }
    set tracks {}
    foreach pair $pairs {
        if {$light_side eq "right"} {
            set pair [concat [lrange $pair 2 3] [lrange $pair 0 1]]
        }
        lappend tracks {*}$pair
    }
    set heavy_way [side $geometry $heavy_side]
    for {set row 0} {$row < $rows} {incr row} {
        if {[string first $heavy [lindex $pattern $row]] < 0} {
            lappend tracks [expr {$row + [dict get $heavy_way below]}] [dict get $heavy_way track]
        }
    }
    set inner [dict get [side $geometry $light_side] inner]
    foreach {channel track} $tracks {
        if {[shortfall $state $wires] > -0.001} {
            break
        }
        set trial [clip $geometry [concat $wires [list [wire $geometry $light $light_side $channel $track $inner]]]]
        set trial_listed [concat $listed [expr {[llength $trial] - 1}]]
        if {[shortfall $state [lengthen $geometry $trial $trial_listed 0.0]] >= 0} {
            continue
        }
        set listed $trial_listed
        set wires [even_out $state $trial $listed]
    }

    set cost [weigh $geometry $pattern $left $right $wires]
    set per_unit {}
    foreach group [list $left $right] {
        lappend per_unit $group [expr {[dict get $cost $group] / [dict get $units $group]}]
    }
    return [dict create per_unit $per_unit residual [expr {abs([shortfall $state $wires])}]]
}

# Of the two ways round, the second only where it is better balanced by
# more than 0.005 fF per unit
proc balance::better {first second} {
    if {[dict get $second residual] < [dict get $first residual] - 0.005} {
        return $second
    }
    return $first
}

# Refuses a plan whose groups stay further apart than the limit, with each
# group's wiring per unit
proc balance::judge {cell pattern w l dummies plan} {
    variable unit
    variable limit
    set residual [dict get $plan residual]
    if {![string is double -strict $residual]} {
        error "$cell: routing plan residual must be a number, got '$residual'"
    }
    set capacitance [expr {[dict get $unit area] * ($w + [dict get $unit grow]) * ($l + [dict get $unit grow])}]
    set share [expr {100.0 * $residual / $capacitance}]
    set allowed [dict get $limit $dummies]
    if {$share < $allowed} {
        return
    }
    set wiring {}
    foreach {group length} [dict get $plan per_unit] {
        lappend wiring [format "%s %.2f fF" $group $length]
    }
    error "$cell: pattern '[join $pattern]' cannot be balanced at w $w l $l with dummies $dummies,\
           routing per unit [join $wiring { against }], [format %.3f $share] % of the unit against the limit of $allowed %"
}

proc balance::check {cell pattern groups w l dummies} {
    set geometry [geometry [llength $pattern] [string length [lindex $pattern 0]] $w $l $dummies]
    lassign $groups first second
    set plan [better [route $geometry $pattern $first $second] [route $geometry $pattern $second $first]]
    judge $cell $pattern $w $l $dummies $plan
}
