# RESISTOR ARRAY WIRING

# The writer works out the row and jumpers of a resistor array as the
# layout draws them, to refuse the same arrays whose wiring weighs too much
# in the ratio, with the same words. It keeps its own copy of the wiring
# table, and tests/res_array.test holds the copy equal.
namespace eval wiring {
    # By kit width: metal1 inset of the contact heads, least segment
    # resistance at the fast corner as slope * l + offset, and the extracted
    # wiring of a port and a jumper at the first track level, in ohm
    variable widths {
        0.35 {inset 0.05 slope 6269 offset -178 port {bottom 17.39 top 17.21} jumper {bottom 43.78 top 43.42 tapped 43.78}}
        0.69 {inset 0.05 slope 2681 offset -1 port {bottom 22.05 top 21.96} jumper {bottom 33.07 top 52.93 tapped 53.11}}
        1.41 {inset 0.05 slope 1255 offset 42 port {bottom 10.93 top 10.89} jumper {bottom 21.06 top 30.78 tapped 30.87}}
        2.85 {inset 0.02 slope 608 offset 40 port {bottom 5.55 top 5.53} jumper {bottom 15.25 top 20.06 tapped 20.10}}
        5.73 {inset 0.02 slope 299 offset 28 port {bottom 2.90 top 2.89} jumper {bottom 12.38 top 14.78 tapped 14.80}}
    }
    variable gap 0.5          ;# between segment bodies
    variable level 0.6        ;# track level pitch
    variable sheet 0.125      ;# metal1 and metal2, ohm per square
    variable track 0.32       ;# metal2 jumper width
    variable share 0.0025     ;# of a segment, per unit
}

# ROW

# Each unit goes to the group furthest behind its share of the row, the
# first such group where two are level.
proc wiring::spread {groups} {
    set total [tcl::mathop::+ {*}[dict values $groups]]
    set placed [dict create]
    set row ""
    for {set position 1} {$position <= $total} {incr position} {
        set pick ""
        set lag -inf
        dict for {group units} $groups {
            set behind [expr {double($units) * $position / $total
                              - ([dict exists $placed $group] ? [dict get $placed $group] : 0)}]
            if {$behind > $lag + 1e-9} {
                set pick $group
                set lag $behind
            }
        }
        dict incr placed $pick
        append row $pick
    }
    return $row
}

# A centroid row that does not come out symmetric is half of each count
# spread and mirrored, with the odd group in the middle.
proc wiring::order {groups pattern} {
    set row [spread $groups]
    if {$pattern eq "interdigitated" || $row eq [string reverse $row]} {
        return $row
    }
    set halves [dict create]
    set middle ""
    dict for {group units} $groups {
        if {$units % 2} {
            append middle $group
        }
        if {$units / 2} {
            dict set halves $group [expr {$units / 2}]
        }
    }
    set half [expr {[dict size $halves] ? [spread $halves] : ""}]
    return "$half$middle[string reverse $half]"
}

# JUMPERS

# Ports and jumpers of each group as {name end level span}. A group runs up
# its first segment and turns at alternate ends, the first turn at the top,
# and jumpers at one end that do not overlap share a track level. The ports
# lie one level beyond the last jumper of their end.
proc wiring::links {groups row} {
    set turns {bottom {} top {}}
    set ends {}
    dict for {group units} $groups {
        set columns [lsearch -all -exact [split $row ""] $group]
        for {set unit 1} {$unit < $units} {incr unit} {
            set end [expr {$unit % 2 ? "top" : "bottom"}]
            dict lappend turns $end [list [lindex $columns $unit-1] [lindex $columns $unit] ${group}_$unit]
        }
        lappend ends ${group}1 bottom ${group}2 [expr {$units % 2 ? "top" : "bottom"}]
    }
    set links {}
    set depth {}
    foreach end {bottom top} {
        set last_right {}
        foreach turn [lsort -integer -index 0 [dict get $turns $end]] {
            lassign $turn left right name
            set level 0
            while {$level < [llength $last_right] && [lindex $last_right $level] >= $left} {
                incr level
            }
            lset last_right $level $right
            lappend jumpers($end) [list $name $end $level [expr {$right - $left}]]
        }
        dict set depth $end [llength $last_right]
    }
    foreach {name end} $ends {
        lappend links [list $name $end [dict get $depth $end] 0]
    }
    foreach end {bottom top} {
        if {[info exists jumpers($end)]} {
            lappend links {*}$jumpers($end)
        }
    }
    return $links
}

# Each group's wiring per unit, with a bottom jumper taken as the table's
# entry under bottom
proc wiring::per_unit {groups w links bottom} {
    variable widths
    variable gap
    variable level
    variable sheet
    variable track
    set table [dict get $widths $w]
    set stub [expr {min(0.3, $w - 2 * [dict get $table inset])}]
    set step [expr {$sheet * $level / $stub}]
    set sums [dict map {group units} $groups {expr {0.0}}]
    foreach link $links {
        lassign $link name end depth span
        set group [string index $name 0]
        if {[string index $name 1] eq "_"} {
            set key [expr {$end eq "top" ? "top" : $bottom}]
            set across [expr {$sheet * $span * ($w + $gap) / $track}]
            set ohms [expr {[dict get $table jumper $key] + 2 * $step * $depth + $across}]
        } else {
            set ohms [expr {[dict get $table port $end] + $step * $depth}]
        }
        dict set sums $group [expr {[dict get $sums $group] + $ohms}]
    }
    return [dict map {group sum} $sums {expr {$sum / [dict get $groups $group]}}]
}

# BOUND

# Refuses an array whose resistors differ in wiring per unit by more than
# the share of a segment at the fast corner, on the extracted wiring or with
# every bottom jumper as it extracts with a junction port, whichever is
# worse. A single resistor is held against a bare kit segment.
proc wiring::check {cell groups pattern w l given dummies taps} {
    variable widths
    variable share
    set row "[string repeat D $dummies][order $groups $pattern][string repeat D $dummies]"
    set links [links $groups $row]
    set worst -1
    foreach bottom [list [expr {$taps ? "tapped" : "bottom"}] tapped] {
        set wiring [per_unit $groups $w $links $bottom]
        set high_ohms -inf
        set low_ohms inf
        dict for {group ohms} $wiring {
            if {$ohms >= $high_ohms} {
                lassign [list $group $ohms] high high_ohms
            }
            if {$ohms < $low_ohms} {
                lassign [list $group $ohms] low low_ohms
            }
        }
        if {[dict size $wiring] == 1} {
            lassign [list "a kit segment" 0.0] low low_ohms
        }
        if {$high_ohms - $low_ohms > $worst} {
            lassign [list [expr {$high_ohms - $low_ohms}] $high $low] worst most least
        }
    }
    set slope [dict get $widths $w slope]
    set offset [dict get $widths $w offset]
    set segment [expr {$slope * $l + $offset}]
    if {$worst <= $share * $segment + 1e-9} {
        return
    }
    set shortest [format %.2f [expr {ceil(($worst / $share - $offset) / $slope / 0.01 - 1e-6) * 0.01}]]
    error [format "%s: l must be at least %s um at w %s for groups {%s} %s, got '%s':\
        the wiring per unit of %s exceeds that of %s by %.2f ohm, over %s %% of a %.1f ohm\
        segment at the fast corner" $cell $shortest $w $groups $pattern $given $most $least $worst \
        [expr {100 * $share}] $segment]
}
