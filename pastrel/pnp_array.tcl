namespace eval pastrel {
    # Core rows, bottom row first, with A the unit side, B the N side and D a
    # dummy. Where one A cannot sit on the centroid of the B units (odd N),
    # both sides are doubled, so k = 2.
    variable pnp_patterns {
        1 {AB BA}
        2 {BAB}
        3 {BABB BBAB}
        4 {DBD BAB DBD}
        5 {BBBB BAAB BBBB}
        6 {BBD BAB DBB}
        7 {BBBB BABB BBAB BBBB}
        8 {BBB BAB BBB}
    }

    # Geometry of the kit's unit cells, read off their layouts: cell size,
    # array pitch (neighbouring collector rings abut), emitter centre, the
    # bottom bands of the collector and base rings, the strap span in x, and
    # the x of the side A and side B emitter lines.
    variable pnp_units {
        W3p40L3p40 {
            device sky130_fd_pr__pnp_05v5_W3p40L3p40
            size 6.70 pitch 6.44 emitter 3.35
            collector_band {0.20 0.55} base_band {0.96 1.29}
            strap {1.65 5.05} line_a 2.60 line_b 4.10
        }
        W0p68L0p68 {
            device sky130_fd_pr__pnp_05v5_W0p68L0p68
            size 3.98 pitch 3.72 emitter 1.99
            collector_band {0.20 0.55} base_band {0.96 1.29}
            strap {1.20 2.80} line_a 1.70 line_b 2.28
        }
    }
}

proc pastrel::pnp_array_check {parameters} {
    variable pnp_patterns
    variable pnp_units

    check_keys pnp_array $parameters {n unit name} {n}
    set n [dict get $parameters n]
    if {![string is integer -strict $n] || $n < 1 || $n > 8} {
        error "pnp_array: n must be an integer from 1 to 8, got '$n'"
    }
    set unit W3p40L3p40
    if {[dict exists $parameters unit]} {
        set unit [dict get $parameters unit]
    }
    if {![dict exists $pnp_units $unit]} {
        error "pnp_array: unknown unit '$unit' (known: [dict keys $pnp_units])"
    }
    set name pnp_array_n$n
    if {[dict exists $parameters name]} {
        set name [dict get $parameters name]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "pnp_array: bad cell name '$name'"
    }

    set rows [dict get $pnp_patterns $n]
    set joined [join $rows ""]
    set k [regexp -all A $joined]
    set count_b [regexp -all B $joined]
    if {$count_b != $k * $n} {
        error "pnp_array: pattern for n = $n has $k A and $count_b B units"
    }
    return [dict create n $n k $k unit $unit name $name rows $rows]
}

proc pastrel::pnp_array {parameters} {
    set default pnp_array
    if {![catch {dict get $parameters n} n] && [string is integer -strict $n]} {
        set default pnp_array_n$n
    }
    return [naming pnp_array [cell_name $parameters $default] [list pnp_array_cell $parameters]]
}

proc pastrel::pnp_array_cell {parameters} {
    variable pnp_units
    set checked [pnp_array_check $parameters]
    dict with checked {}
    set geometry [dict get $pnp_units $unit]
    dict with geometry {}

    # PATTERN WITH DUMMY RING
    set core_columns [string length [lindex $rows 0]]
    set columns [expr {$core_columns + 2}]
    set grid [list [string repeat D $columns]]
    foreach row $rows {
        lappend grid "D${row}D"
    }
    lappend grid [string repeat D $columns]
    set row_count [llength $grid]

    new_cell pnp_array $name

    # UNITS
    for {set row 0} {$row < $row_count} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch}]
            set y [expr {$row * $pitch}]
            place_box $x $y $x $y
            magic::gencell sky130::$device q_r${row}_c${column}
            select clear
        }
    }

    # BASE AND COLLECTOR STRAPS
    lassign $strap strap_x1 strap_x2
    lassign $collector_band collector_y1 collector_y2
    lassign $base_band base_y1 base_y2
    for {set row 0} {$row < $row_count} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch}]
            set y [expr {$row * $pitch}]
            mcon [expr {$x + $strap_x1}] [expr {$y + $collector_y1}] \
                [expr {$x + $strap_x2}] [expr {$y + $collector_y2}]
            mcon [expr {$x + $strap_x1}] [expr {$y + $base_y1}] \
                [expr {$x + $strap_x2}] [expr {$y + $base_y2}]
            rect metal1 [expr {$x + $strap_x1}] [expr {$y + $collector_y1}] \
                [expr {$x + $strap_x2}] [expr {$y + $base_y2}]
            if {[string index [lindex $grid $row] $column] eq "D"} {
                rect metal1 [expr {$x + $emitter - 0.35}] [expr {$y + $collector_y1}] \
                    [expr {$x + $emitter + 0.35}] [expr {$y + $emitter}]
            }
        }
    }

    # GUARD RING
    set size_x [expr {($columns - 1) * $pitch + $size}]
    set size_y [expr {($row_count - 1) * $pitch + $size}]
    set ring [substrate_ring -0.4 -0.4 [expr {$size_x + 0.4}] [expr {$size_y + 0.4}]]

    # EMITTER LINES
    set ring_top [lindex $ring 3]
    set bus_b [expr {$ring_top + 1.0}]
    set bus_a [expr {$ring_top + 2.0}]
    set lines_x {}
    for {set column 1} {$column <= $core_columns} {incr column} {
        set x [expr {$column * $pitch}]
        foreach side {A B} line [list $line_a $line_b] bus [list $bus_a $bus_b] {
            set taps {}
            for {set row 1} {$row <= [llength $rows]} {incr row} {
                if {[string index [lindex $grid $row] $column] eq $side} {
                    lappend taps [expr {$row * $pitch + $emitter}]
                }
            }
            if {[llength $taps] == 0} {
                continue
            }
            set line_x [expr {$x + $line}]
            lappend lines_x $line_x
            wire_vertical metal2 $line_x [expr {[lindex $taps 0] - 0.3}] \
                [expr {$bus + 0.3}] 0.32
            foreach tap_y $taps {
                via1 $line_x $tap_y
            }
            via2 $line_x $bus
        }
    }

    # BUSES AND PINS
    set bus_x1 [expr {[tcl::mathfunc::min {*}$lines_x] - 0.5}]
    set bus_x2 [expr {[tcl::mathfunc::max {*}$lines_x] + 0.5}]
    wire_horizontal metal3 $bus_a $bus_x1 $bus_x2 0.6
    wire_horizontal metal3 $bus_b $bus_x1 $bus_x2 0.6
    pin EA metal3 1 $bus_x1 [expr {$bus_a - 0.3}] [expr {$bus_x1 + 0.6}] [expr {$bus_a + 0.3}]
    pin EB metal3 2 $bus_x1 [expr {$bus_b - 0.3}] [expr {$bus_x1 + 0.6}] [expr {$bus_b + 0.3}]
    lassign $ring ring_x1 ring_y1
    pin VSS metal1 3 [expr {$ring_x1 + 1.0}] $ring_y1 [expr {$ring_x1 + 1.6}] [expr {$ring_y1 + 0.6}]

    property parameters [list n $n k $k unit $unit]
    select top cell
    return $name
}
