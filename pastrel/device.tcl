namespace eval pastrel {
    # Offsets of a kit MOS cell from its placement point, read from the
    # generator's output with the gate contact at the bottom only. Columns
    # are the diffusion contacts, the gate span is the gate contact's metal1.
    variable mos_kit {
        n {device sky130_fd_pr__nfet_01v8 column 0.145 diffusion 0.44
           gate_bottom 0.05 gate_top 0.28 edge 0 tap psubdiff contact psc}
        p {device sky130_fd_pr__pfet_01v8 column 0.325 diffusion 0.5
           gate_bottom 0.065 gate_top 0.295 edge 0.18 tap nsubdiff contact nsc}
    }
    variable mos_contact_pitch 0.29  ;# finger pitch is l plus this
    variable mos_poly_end 0.13       ;# gate poly beyond the diffusion
    variable mos_gap 0.4             ;# diffusion to diffusion between cells
    variable mos_track 0.6
    variable mos_via_landing 0.32    ;# metal1 of a via1, square
    variable mos_metal1_spacing 0.14 ;# met1.2
    variable mos_clearance 0.5
    variable mos_minimum_width 0.42
    variable mos_minimum_length 0.15
    variable mos_maximum 100
    variable mos_maximum_finger 20
    variable mos_size_grid 0.01
}

# PARAMETERS

proc pastrel::mos_option {parameters key default} {
    if {[dict exists $parameters $key]} {
        return [dict get $parameters $key]
    }
    return $default
}

# Checks polarity, w, l, fingers, dummies and name, which every MOS
# generator shares, and returns them in canonical form.
proc pastrel::mos_check {generator parameters default_name} {
    variable mos_kit
    variable mos_minimum_width
    variable mos_minimum_length
    variable mos_maximum
    variable mos_maximum_finger
    variable mos_size_grid

    set polarity [dict get $parameters polarity]
    if {![dict exists $mos_kit $polarity]} {
        error "$generator: polarity must be n or p, got '$polarity'"
    }

    set fingers [mos_option $parameters fingers 1]
    if {![regexp {^[1-9][0-9]*$} $fingers] || $fingers > 16} {
        error "$generator: fingers must be an integer from 1 to 16, got '$fingers'"
    }

    # Read as decimals, so that a leading zero is not octal
    foreach key {w l} {
        set value [dict get $parameters $key]
        if {![regexp {^[0-9]+(\.[0-9]*)?$} $value] || [scan $value %f] > $mos_maximum} {
            error "$generator: $key must be a length in um up to $mos_maximum, got '$value'"
        }
    }
    set w [dict get $parameters w]
    set l [scan [dict get $parameters l] %f]
    set finger_width [expr {[scan $w %f] / $fingers}]
    if {$finger_width < $mos_minimum_width - 1e-9} {
        error "$generator: each finger must be at least $mos_minimum_width um wide, got w $w over $fingers fingers"
    }

    # The kit's tap-spacing estimate never ends for a finger over 28 um wide
    # and 28 um long, and wide fingers strain its 15 um diffusion-to-tap rule.
    if {$finger_width > $mos_maximum_finger + 1e-9} {
        error "$generator: each finger may be at most $mos_maximum_finger um wide, got w $w over $fingers fingers"
    }
    if {abs($finger_width / $mos_size_grid - round($finger_width / $mos_size_grid)) > 1e-6} {
        error "$generator: each finger's width must lie on the $mos_size_grid um grid, got w $w over $fingers fingers"
    }
    if {$l < $mos_minimum_length - 1e-9} {
        error "$generator: l must be at least $mos_minimum_length um, got '[dict get $parameters l]'"
    }
    if {abs($l / $mos_size_grid - round($l / $mos_size_grid)) > 1e-6} {
        error "$generator: l must lie on the $mos_size_grid um grid, got '[dict get $parameters l]'"
    }

    # The kit staggers the gate contacts of short fingers between top and
    # bottom, which the routing here does not follow.
    if {$fingers > 1 && $l < 0.26 - 1e-9} {
        error "$generator: more than one finger needs l of at least 0.26 um, got '[dict get $parameters l]'"
    }

    set dummies [mos_option $parameters dummies 1]
    if {![regexp {^[1-4]$} $dummies]} {
        error "$generator: dummies must be from 1 to 4 at each end, got '$dummies'"
    }

    set name [mos_option $parameters name $default_name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$generator: bad cell name '$name'"
    }

    return [dict create generator $generator polarity $polarity \
                w [format %.2f [scan $w %f]] l [format %.2f $l] \
                fingers $fingers finger_width [format %.2f $finger_width] \
                dummies $dummies name $name]
}

# BLOCK

# Draws rows of kit MOS cells with their routing, a dummy cell at each end
# of every row and a tap ring on BODY. A row is a list of units, each
# {drain gate source}. Rows run upwards. Every net on a drain or source has
# a metal2 track above its row and every gate net one below it. A net on
# more than one track is joined by a metal1 spine left of the rows, and the
# BODY tracks run into the ring. Returns the cell's name.
proc pastrel::mos_block {checked rows ports} {
    variable mos_kit
    variable mos_contact_pitch
    variable mos_poly_end
    variable mos_gap
    variable mos_track
    variable mos_clearance
    variable mos_via_landing
    variable mos_metal1_spacing
    dict with checked {}
    set kit [dict get $mos_kit $polarity]
    set device [dict get $kit device]

    set pitch [expr {$l + $mos_contact_pitch}]
    set dummy_unit {BODY BODY BODY}

    new_cell $generator $name

    # ROW CONTENTS
    # Each cell is {x fingers drain gate source}, x at its diffusion's
    # left edge. A dummy keeps one finger.
    set layout {}
    foreach row $rows {
        set cells {}
        set x 0.0
        set sequence [concat [lrepeat $dummies dummy] $row [lrepeat $dummies dummy]]
        foreach unit $sequence {
            if {$unit eq "dummy"} {
                set count 1
                set unit $dummy_unit
            } else {
                set count $fingers
            }
            lappend cells [list $x $count {*}$unit]
            set x [expr {$x + $count * $pitch + $mos_contact_pitch + $mos_gap}]
        }
        lappend layout [dict create cells $cells right [expr {$x - $mos_gap}]]
    }
    set right 0.0
    foreach row $layout {
        set right [expr {max($right, [dict get $row right])}]
    }

    # Shorter rows are centred on the widest
    set centred {}
    foreach row $layout {
        set shift [snap [expr {($right - [dict get $row right]) / 2.0}]]
        dict set row cells [lmap cell [dict get $row cells] {
            lset cell 0 [expr {[lindex $cell 0] + $shift}]
        }]
        lappend centred $row
    }
    set layout $centred

    # TRACK ORDER
    # BODY goes outermost in each channel.
    set rows_laid {}
    foreach row $layout {
        set drains {}
        set gates {}
        foreach cell [dict get $row cells] {
            lassign $cell x count drain gate source
            foreach net [list $source $drain] {
                if {$net ni $drains && $net ne "BODY"} {
                    lappend drains $net
                }
            }
            if {$gate ni $gates && $gate ne "BODY"} {
                lappend gates $gate
            }
        }
        dict set row drain_nets [linsert $drains end BODY]
        dict set row gate_nets [linsert $gates end BODY]
        lappend rows_laid $row
    }

    # VERTICAL PLAN
    set tracks {}
    set cursor 0.0
    set planned {}
    set strips {}
    foreach row $rows_laid {
        set gate_nets [dict get $row gate_nets]
        set count [llength $gate_nets]
        set nearest [expr {$cursor + ($count - 1) * $mos_track}]
        set index 0
        foreach net $gate_nets {
            dict set row gate_y $net [expr {$nearest - $index * $mos_track}]
            incr index
        }
        set row_y [expr {$nearest + $mos_clearance}]
        set diffusion_top [expr {$row_y + [dict get $kit diffusion] + $finger_width}]
        set first [expr {$diffusion_top + $mos_poly_end + $mos_clearance}]
        set index 0
        foreach net [dict get $row drain_nets] {
            dict set row drain_y $net [expr {$first + $index * $mos_track}]
            incr index
        }
        dict set row y $row_y
        dict set row diffusion_top $diffusion_top
        set cursor [expr {$first + $index * $mos_track}]
        lappend planned $row
        lappend strips [expr {$cursor - $mos_track / 2.0}]
    }
    set top_track [expr {$cursor - $mos_track}]
    set strips [lrange $strips 0 end-1]

    # DEVICES AND DROPS
    # Drops end at their track with a via, and each track gathers the via
    # positions of its net.
    set row_index 0
    foreach row $planned {
        set row_y [dict get $row y]
        set diffusion_top [dict get $row diffusion_top]
        set cell_index 0
        foreach cell [dict get $row cells] {
            lassign $cell x count drain gate source
            set place_x [expr {$x - [dict get $kit edge]}]
            place_box $place_x $row_y $place_x $row_y
            magic::gencell sky130::$device device_${row_index}_$cell_index \
                w $finger_width l $l nf $count guard 0 topc 0 botc 1
            select clear

            # A dummy's two columns land on one track. Under l of 0.17 um
            # their landings are closer than met1.2 allows, so the metal1
            # between them is filled.
            for {set column 0} {$column <= $count} {incr column} {
                set net [expr {$column % 2 ? $drain : $source}]
                set column_x [expr {$x + [dict get $kit column] - [dict get $kit edge] + $column * $pitch}]
                set track_y [dict get $row drain_y $net]
                wire_vertical metal1 $column_x [expr {$diffusion_top - 0.1}] [expr {$track_y + 0.16}] 0.23
                via1 $column_x $track_y
                if {$column > 0 && $drain eq $source
                    && $pitch < $mos_via_landing + $mos_metal1_spacing - 1e-9} {
                    wire_horizontal metal1 $track_y [expr {$column_x - $pitch}] $column_x $mos_via_landing
                }
                dict lappend tracks $net [list $track_y $column_x]
            }

            set gate_bottom [expr {$row_y + [dict get $kit gate_bottom]}]
            set gate_top [expr {$row_y + [dict get $kit gate_top]}]
            set first_gate [expr {$x + $mos_contact_pitch}]
            set last_gate [expr {$x + $mos_contact_pitch + ($count - 1) * $pitch + $l}]
            rect metal1 $first_gate $gate_bottom $last_gate $gate_top
            set center [expr {($first_gate + $last_gate) / 2.0}]
            set track_y [dict get $row gate_y $gate]
            wire_vertical metal1 $center [expr {$track_y - 0.16}] $gate_top 0.3
            via1 $center $track_y
            dict lappend tracks $gate [list $track_y $center]
            incr cell_index
        }
        incr row_index
    }

    # SPINES
    set spines {}
    foreach net [dict keys $tracks] {
        if {$net eq "BODY"} {
            continue
        }
        set levels [lsort -unique -real [lmap via [dict get $tracks $net] {lindex $via 0}]]
        if {[llength $levels] > 1} {
            dict set spines $net [expr {-$mos_clearance - [dict size $spines] * $mos_track}]
        }
    }
    set left [expr {-$mos_clearance - max(0, [dict size $spines] - 1) * $mos_track - 0.16 - $mos_clearance}]
    if {[dict size $spines] == 0} {
        set left [expr {-$mos_clearance}]
    }

    # RING
    set ring_bottom [expr {-0.16 - $mos_clearance}]
    set ring_top [expr {$top_track + 0.16 + $mos_clearance}]
    set outer [substrate_ring $left $ring_bottom [expr {$right + $mos_clearance}] $ring_top \
                   0.6 [dict get $kit tap] [dict get $kit contact]]
    set ring_x [expr {$left - 0.3}]

    # A tap strip between rows keeps every diffusion within the kit's 15 um
    # of a tap (LU.2, LU.3) when the fingers are tall. It runs under the
    # metal2 tracks on tap and li1 alone, so the metal1 spines cross it.
    foreach strip_y $strips {
        set y1 [expr {$strip_y - 0.3}]
        set y2 [expr {$strip_y + 0.3}]
        set x2 [expr {$right + $mos_clearance}]
        rect [dict get $kit tap] $left $y1 $x2 $y2
        rect li $left $y1 $x2 $y2
        rect [dict get $kit contact] [expr {$left + 0.12}] [expr {$y1 + 0.12}] \
            [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }
    if {$polarity eq "p"} {
        lassign $outer x1 y1 x2 y2
        rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    }

    # TRACKS
    set pin_spots {}
    foreach net [dict keys $tracks] {
        set by_level {}
        foreach via [dict get $tracks $net] {
            dict lappend by_level [lindex $via 0] [lindex $via 1]
        }
        set levels [lsort -real [dict keys $by_level]]
        foreach level $levels {
            set xs [lsort -real [dict get $by_level $level]]
            set start [lindex $xs 0]
            if {$net eq "BODY"} {
                set start $ring_x
                via1 $ring_x $level
            } elseif {[dict exists $spines $net]} {
                set start [dict get $spines $net]
                via1 $start $level
            }
            wire_horizontal metal2 $level [expr {$start - 0.16}] [expr {[lindex $xs end] + 0.16}] 0.32
        }
        if {[dict exists $spines $net]} {
            wire_vertical metal1 [dict get $spines $net] [expr {[lindex $levels 0] - 0.16}] \
                [expr {[lindex $levels end] + 0.16}] 0.3
            dict set pin_spots $net [list [dict get $spines $net] [lindex $levels 0]]
        } else {
            set level [lindex $levels 0]
            dict set pin_spots $net [list [lindex [lsort -real [dict get $by_level $level]] 0] $level]
        }
    }

    # PORTS
    set index 1
    foreach port $ports {
        if {$port eq "BODY"} {
            lassign $outer ring_x1 ring_y1
            pin BODY metal1 $index [expr {$ring_x1 + 0.3}] $ring_y1 \
                [expr {$ring_x1 + 0.9}] [expr {$ring_y1 + 0.6}]
        } else {
            if {![dict exists $pin_spots $port]} {
                error "$generator: port $port is on no device"
            }
            lassign [dict get $pin_spots $port] x y
            pin $port metal2 $index [expr {$x - 0.16}] [expr {$y - 0.16}] \
                [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
        incr index
    }
    return $name
}

# SINGLE DEVICE

proc pastrel::device {parameters} {
    return [naming device [cell_name $parameters device] [list device_cell $parameters]]
}

proc pastrel::device_cell {parameters} {
    check_keys device $parameters {polarity w l fingers dummies name} {polarity w l}
    set checked [mos_check device $parameters device]
    set name [mos_block $checked [list [list {DRAIN GATE SOURCE}]] {DRAIN GATE SOURCE BODY}]
    property parameters [dict remove $checked generator name finger_width]
    select top cell
    return $name
}
