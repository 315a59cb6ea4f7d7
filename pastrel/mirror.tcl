namespace eval pastrel {
    variable mirror_maximum_units 48  ;# of one device, in one row
    variable mirror_outputs {OUT OUT2}
}

# Spreads half of each count along the row and mirrors it, so every group
# shares the row's centre. Only one group may have an odd count, which
# takes the middle.
proc pastrel::centroid_order {generator counts} {
    set odd {}
    set halves {}
    foreach {group count} $counts {
        if {$count % 2} {
            lappend odd $group
        }
        if {$count / 2 > 0} {
            dict set halves $group [expr {$count / 2}]
        }
    }
    if {[llength $odd] > 1} {
        error "$generator: a common centroid takes at most one odd unit count in a row, got [join $odd {, }] odd"
    }
    set half [expr {[dict size $halves] ? [res_spread $halves] : ""}]
    return "$half[join $odd {}][string reverse $half]"
}

# Input and output units share a centroid. An odd ratio cannot put one input
# unit there, so both sides are doubled.
proc pastrel::mirror_order {ratio} {
    set input [expr {$ratio % 2 ? 2 : 1}]
    return [centroid_order mirror [dict create A $input B [expr {$input * $ratio}]]]
}

# Unit counts per device: IN, OUT and an optional OUT2, and for a cascode
# the count of each device's cascode, where 0 leaves that output bare.
proc pastrel::mirror_units {type parameters} {
    variable mirror_maximum_units
    set units [dict get $parameters units]
    if {[catch {llength $units} count] || $count < 2 || $count > 3} {
        error "mirror: units must list 2 or 3 unit counts (IN, OUT, OUT2), got '$units'"
    }
    foreach value $units {
        if {![regexp {^[1-9][0-9]*$} $value] || $value > $mirror_maximum_units} {
            error "mirror: each unit count must be an integer from 1 to $mirror_maximum_units, got '$value' in '$units'"
        }
    }

    set cascode_units {}
    if {$type eq "simple"} {
        if {[dict exists $parameters cascode_units]} {
            error "mirror: a simple mirror takes no cascode_units, got '[dict get $parameters cascode_units]'"
        }
    } else {
        if {![dict exists $parameters cascode_units]} {
            error "mirror: a cascode mirror with units needs cascode_units"
        }
        set cascode_units [dict get $parameters cascode_units]
        if {[catch {llength $cascode_units} cascode_count] || $cascode_count != $count} {
            error "mirror: cascode_units must list $count counts, one for each device, got '$cascode_units'"
        }
        foreach value $cascode_units {
            if {![regexp {^(0|[1-9][0-9]*)$} $value] || $value > $mirror_maximum_units} {
                error "mirror: each cascode unit count must be an integer from 0 to $mirror_maximum_units, got '$value' in '$cascode_units'"
            }
        }
        if {[lindex $cascode_units 0] == 0} {
            error "mirror: the input's gates hang on its cascode, so IN needs at least one cascode unit, got '$cascode_units'"
        }
    }
    return [list [lmap value $units {scan $value %d}] [lmap value $cascode_units {scan $value %d}]]
}

# The mirror's gates hang on IN, so in a cascode VB alone sets the
# headroom. The cascode row stands over the mirror row in the same order.
proc pastrel::mirror {parameters} {
    return [naming mirror [cell_name $parameters mirror] [list mirror_cell $parameters]]
}

proc pastrel::mirror_cell {parameters} {
    variable mirror_outputs
    check_keys mirror $parameters {type polarity ratio units cascode_units w l fingers dummies name} \
        {type polarity w l}
    set checked [mos_check mirror $parameters mirror]

    set type [dict get $parameters type]
    if {$type ni {simple cascode}} {
        error "mirror: type must be simple or cascode, got '$type'"
    }
    set by_ratio [dict exists $parameters ratio]
    if {$by_ratio == [dict exists $parameters units]} {
        error "mirror: give either ratio or units, not both or neither"
    }

    # DEVICES
    # Groups A, B and C are IN, OUT and OUT2. A mirror given by unit counts
    # brings its cascodes' inner nets out as ports.
    if {$by_ratio} {
        set ratio [dict get $parameters ratio]
        if {![regexp {^[1-4]$} $ratio]} {
            error "mirror: ratio must be an integer from 1 to 4, got '$ratio'"
        }
        if {[dict exists $parameters cascode_units]} {
            error "mirror: cascode_units goes with units, not with ratio"
        }
        set ports {IN OUT}
        set order [mirror_order $ratio]
        set cascoded [expr {$type eq "cascode" ? $ports : {}}]
        set cascode_order [expr {$type eq "cascode" ? $order : ""}]
        set inner_ports {}
    } else {
        lassign [mirror_units $type $parameters] units cascode_units
        set ports [concat IN [lrange $mirror_outputs 0 [llength $units]-2]]
        set counts {}
        set cascode_counts {}
        set cascoded {}
        foreach port $ports group {A B C} count $units cascode $cascode_units {
            if {$port eq ""} {
                break
            }
            dict set counts $group $count
            if {$type eq "cascode" && $cascode > 0} {
                dict set cascode_counts $group $cascode
                lappend cascoded $port
            }
        }
        set order [centroid_order mirror $counts]
        set cascode_order [expr {$type eq "cascode" ? [centroid_order mirror $cascode_counts] : ""}]
        set inner_ports [lmap port $cascoded {string cat INNER_ $port}]
    }

    # UNITS
    set drains {}
    set port_of {}
    foreach port $ports group [lrange {A B C} 0 [llength $ports]-1] {
        dict set drains $group [expr {$port in $cascoded ? "INNER_$port" : $port}]
        dict set port_of $group $port
    }
    set mirror_row [lmap group [split $order ""] {
        list [dict get $drains $group] IN SOURCE
    }]
    set cascode_row [lmap group [split $cascode_order ""] {
        list [dict get $port_of $group] VB [dict get $drains $group]
    }]

    if {$type eq "simple"} {
        set name [mos_block $checked [list $mirror_row] [concat $ports SOURCE BODY]]
    } else {
        set name [mos_block $checked [list $mirror_row $cascode_row] \
                      [concat $ports VB $inner_ports SOURCE BODY]]
    }

    set recorded [dict create type $type order $order]
    if {$by_ratio} {
        dict set recorded ratio $ratio
    } else {
        dict set recorded units $units
        if {$type eq "cascode"} {
            dict set recorded cascode_units $cascode_units
            dict set recorded cascode_order $cascode_order
        }
    }
    property parameters [dict merge [dict remove $checked generator name finger_width] $recorded]
    select top cell
    return $name
}
