source [file join [file dirname [info script]] cell_list.tcl]

# PNP ARRAY

# The unit side and the N side share the centroid. Odd N cannot put one unit
# there, so both sides are doubled. Bases and collectors are on VSS, and the
# dummies, with every terminal on VSS, are left to LVS to drop.
proc pnp_array {cell parameters} {
    set n [dict get $parameters n]
    set unit [dict get $parameters unit]
    if {![string is integer -strict $n] || $n < 1 || $n > 8} {
        error "$cell: n must be an integer from 1 to 8"
    }
    if {$unit ni {W3p40L3p40 W0p68L0p68}} {
        error "$cell: unknown unit $unit"
    }
    set k [expr {$n % 2 ? 2 : 1}]
    set device sky130_fd_pr__pnp_05v5_$unit
    return [join [list \
        ".subckt $cell EA EB VSS" \
        "XQA VSS VSS EA $device m=$k" \
        "XQB VSS VSS EB $device m=[expr {$k * $n}]" \
        ".ends $cell"] \n]
}

# RESISTOR ARRAY

# Each resistor is its units in series from X1 to X2 through the junctions
# X_1 to X_(n-1), which are ports with taps 1, and each dummy is shorted to
# VSS. The body of every segment is the substrate, on VSS.
proc res_array {cell parameters} {
    set widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    set w [format %.2f [dict get $parameters w]]
    set l [dict get $parameters l]
    if {![dict exists $widths $w]} {
        error "$cell: unknown resistor width $w"
    }
    if {![string is double -strict $l] || $l < 0.5} {
        error "$cell: resistor length must be at least 0.5 um"
    }
    set dummies 1
    if {[dict exists $parameters dummies]} {
        set dummies [dict get $parameters dummies]
    }
    if {![string is integer -strict $dummies] || $dummies < 1} {
        error "$cell: at least one dummy at each end"
    }
    set taps 0
    if {[dict exists $parameters taps]} {
        set taps [dict get $parameters taps]
    }
    if {$taps ni {0 1}} {
        error "$cell: taps must be 0 or 1, got '$taps'"
    }
    set device sky130_fd_pr__res_xhigh_po_[dict get $widths $w]

    set ports {}
    set lines {}
    foreach {group units} [dict get $parameters groups] {
        if {![string is integer -strict $units] || $units < 1} {
            error "$cell: group $group needs a positive unit count"
        }
        set nodes [list ${group}1]
        for {set unit 1} {$unit < $units} {incr unit} {
            lappend nodes ${group}_$unit
        }
        lappend nodes ${group}2
        if {$taps} {
            lappend ports {*}$nodes
        } else {
            lappend ports ${group}1 ${group}2
        }
        for {set unit 1} {$unit <= $units} {incr unit} {
            lappend lines "XR$group$unit [lrange $nodes $unit-1 $unit] VSS $device l=$l"
        }
    }
    for {set dummy 1} {$dummy <= 2 * $dummies} {incr dummy} {
        lappend lines "XRD$dummy VSS VSS VSS $device l=$l"
    }
    return [join [list ".subckt $cell [join $ports] VSS" {*}$lines ".ends $cell"] \n]
}

# CAPACITOR ARRAY

# Each group is its units in parallel from its top plate to BOT, and each
# dummy has both plates on BOT. Only an array with its tap ring has VSS.
proc cap_array {cell parameters} {
    set rows [dict get $parameters rows]
    set columns [dict get $parameters columns]
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    foreach value [list $rows $columns] {
        if {![string is integer -strict $value] || $value < 2 || $value > 4} {
            error "$cell: rows and columns must be from 2 to 4"
        }
    }
    foreach value [list $w $l] {
        if {![string is double -strict $value] || $value < 2 || $value > 30} {
            error "$cell: unit sides must be from 2 to 30 um"
        }
    }
    set pattern [dict get $parameters pattern]
    if {[llength $pattern] != $rows} {
        error "$cell: the pattern does not hold $rows rows"
    }
    foreach row $pattern {
        if {![regexp {^[A-Z]+$} $row] || [string length $row] != $columns} {
            error "$cell: pattern row '$row' is not $columns capital letters"
        }
    }
    set letters [join $pattern ""]
    set counts {}
    foreach letter [split $letters ""] {
        dict incr counts $letter
    }
    set groups [lsort [dict keys $counts]]
    if {[llength $groups] != 2} {
        error "$cell: the pattern must hold exactly two groups"
    }
    set dummies 1
    if {[dict exists $parameters dummies]} {
        set dummies [dict get $parameters dummies]
    }
    if {$dummies ni {0 1}} {
        error "$cell: dummies must be 0 or 1"
    }
    set ring 1
    if {[dict exists $parameters ring]} {
        set ring [dict get $parameters ring]
    }
    if {$ring ni {0 1}} {
        error "$cell: ring must be 0 or 1, got '$ring'"
    }
    if {!$ring && $dummies} {
        error "$cell: an array without its tap ring has no dummies, got dummies $dummies"
    }
    set device sky130_fd_pr__cap_mim_m3_1

    set lines {}
    foreach group $groups {
        lappend lines "XC$group $group BOT $device w=$w l=$l m=[dict get $counts $group]"
    }
    if {$dummies} {
        set around [expr {2 * ($rows + $columns) + 4}]
        lappend lines "XCD BOT BOT $device w=$w l=$l m=$around"
    }
    set ports [list {*}$groups BOT]
    if {$ring} {
        lappend ports VSS
    }
    return [join [list ".subckt $cell [join $ports]" {*}$lines ".ends $cell"] \n]
}

# MOS CELLS

# Every unit of one cell has the same fingers, and each finger is written as
# a device of its own width, so m counts fingers. A dummy is one finger with
# every terminal on BODY, one or more at each end of every row.
proc mos_size {cell parameters} {
    set polarity [dict get $parameters polarity]
    if {$polarity ni {n p}} {
        error "$cell: polarity must be n or p, got '$polarity'"
    }
    set fingers 1
    if {[dict exists $parameters fingers]} {
        set fingers [dict get $parameters fingers]
    }
    if {![regexp {^[1-9][0-9]?$} $fingers] || $fingers > 16} {
        error "$cell: fingers must be from 1 to 16, got '$fingers'"
    }
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    foreach value [list $w $l] {
        if {![regexp {^[0-9]+(\.[0-9]+)?$} $value] || [scan $value %f] > 100} {
            error "$cell: w and l must be decimal lengths up to 100 um, got w '$w' and l '$l'"
        }
    }
    set finger [expr {[scan $w %f] / $fingers}]
    set l [scan $l %f]
    if {$finger < 0.42 - 1e-9 || $finger > 20 + 1e-9} {
        error "$cell: a finger must be 0.42 to 20 um wide, got w $w over $fingers fingers"
    }
    if {$l < 0.15 - 1e-9} {
        error "$cell: l must be at least 0.15 um, got $l"
    }
    if {$fingers > 1 && $l < 0.26 - 1e-9} {
        error "$cell: fingers need l of at least 0.26 um, got $l"
    }
    if {abs($finger * 100 - round($finger * 100)) > 1e-6 || abs($l * 100 - round($l * 100)) > 1e-6} {
        error "$cell: finger width and length must be whole hundredths of a micron, got w $w over $fingers fingers and l $l"
    }
    set dummies 1
    if {[dict exists $parameters dummies]} {
        set dummies [dict get $parameters dummies]
    }
    if {![regexp {^[1-4]$} $dummies]} {
        error "$cell: dummies must be from 1 to 4 at each end, got '$dummies'"
    }
    set model [expr {$polarity eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    return [list "$model w=[format %.2f $finger] l=[format %.2f $l]" $fingers $dummies]
}

proc device {cell parameters} {
    lassign [mos_size $cell $parameters] card fingers dummies
    return [join [list \
        ".subckt $cell DRAIN GATE SOURCE BODY" \
        "XM DRAIN GATE SOURCE BODY $card m=$fingers" \
        "XMD BODY BODY BODY BODY $card m=[expr {2 * $dummies}]" \
        ".ends $cell"] \n]
}

# The input side takes two units where an odd ratio keeps one unit off the
# centroid. The cascode's mirror gates hang on IN.
proc mirror {cell parameters} {
    lassign [mos_size $cell $parameters] card fingers dummies
    set type [dict get $parameters type]
    if {$type ni {simple cascode}} {
        error "$cell: type must be simple or cascode, got '$type'"
    }
    if {[dict exists $parameters ratio] == [dict exists $parameters units]} {
        error "$cell: a mirror takes either ratio or units"
    }

    # UNIT COUNTS
    # Devices in port order, each with its units and its cascode's units
    if {[dict exists $parameters ratio]} {
        set ratio [dict get $parameters ratio]
        if {![regexp {^[1-4]$} $ratio]} {
            error "$cell: ratio must be 1 to 4, got '$ratio'"
        }
        if {[dict exists $parameters cascode_units]} {
            error "$cell: cascode_units needs units, not ratio"
        }
        set input [expr {$ratio % 2 == 1 ? 2 : 1}]
        set devices [list IN $input OUT [expr {$input * $ratio}]]
        set cascodes [expr {$type eq "cascode" ? [list IN $input OUT [expr {$input * $ratio}]] : {}}]
        set bare_inner 1
    } else {
        set units [dict get $parameters units]
        if {[catch {llength $units} count] || $count ni {2 3}} {
            error "$cell: units must hold 2 or 3 counts, got '$units'"
        }
        set devices {}
        foreach port [lrange {IN OUT OUT2} 0 $count-1] value $units {
            if {![regexp {^[1-9][0-9]?$} $value] || $value > 48} {
                error "$cell: a unit count must be 1 to 48, got '$value'"
            }
            lappend devices $port $value
        }
        set cascodes {}
        if {$type eq "simple" && [dict exists $parameters cascode_units]} {
            error "$cell: a simple mirror has no cascode_units, got '[dict get $parameters cascode_units]'"
        }
        if {$type eq "cascode"} {
            if {![dict exists $parameters cascode_units]} {
                error "$cell: cascode_units are missing"
            }
            set cascode_units [dict get $parameters cascode_units]
            if {[catch {llength $cascode_units} cascode_count] || $cascode_count != $count} {
                error "$cell: cascode_units must hold $count counts, got '$cascode_units'"
            }
            foreach port [lrange {IN OUT OUT2} 0 $count-1] value $cascode_units {
                if {![regexp {^(0|[1-9][0-9]?)$} $value] || $value > 48} {
                    error "$cell: a cascode unit count must be 0 to 48, got '$value'"
                }
                if {$value > 0} {
                    lappend cascodes $port $value
                }
            }
            if {![dict exists $cascodes IN]} {
                error "$cell: IN needs a cascode, got cascode_units '$cascode_units'"
            }
        }
        foreach row [list $devices $cascodes] {
            set odd [dict keys [dict filter $row value {*[13579]}]]
            if {[llength $odd] > 1} {
                error "$cell: at most one odd unit count a row, got [join $odd {, }]"
            }
        }
        set bare_inner 0
    }

    # DEVICES
    set ports [dict keys $devices]
    set lines {}
    dict for {port units} $devices {
        set drain [expr {[dict exists $cascodes $port] ? "INNER_$port" : $port}]
        lappend lines "XM$port $drain IN SOURCE BODY $card m=[expr {$units * $fingers}]"
    }
    dict for {port units} $cascodes {
        lappend lines "XMC$port $port VB INNER_$port BODY $card m=[expr {$units * $fingers}]"
    }
    set rows 1
    if {$type eq "cascode"} {
        lappend ports VB
        if {!$bare_inner} {
            lappend ports {*}[lmap port [dict keys $cascodes] {string cat INNER_ $port}]
        }
        set rows 2
    }
    lappend lines "XMD BODY BODY BODY BODY $card m=[expr {2 * $rows * $dummies}]"
    return [join [concat [list ".subckt $cell [join $ports] SOURCE BODY"] $lines [list ".ends $cell"]] \n]
}

# Two units a side, in one row (abba) or two (cross_quad), on one source
# or on a source each.
proc pair {cell parameters} {
    lassign [mos_size $cell $parameters] card fingers dummies
    switch -- [dict get $parameters pattern] {
        abba {set rows 1}
        cross_quad {set rows 2}
        default {error "$cell: pattern must be abba or cross_quad, got '[dict get $parameters pattern]'"}
    }
    set source shared
    if {[dict exists $parameters source]} {
        set source [dict get $parameters source]
    }
    switch -- $source {
        shared {set sources {SOURCE SOURCE}}
        split {set sources {S1 S2}}
        default {error "$cell: source must be shared or split, got '$source'"}
    }
    lassign $sources first second
    return [join [list \
        ".subckt $cell G1 G2 D1 D2 [join [lsort -unique $sources]] BODY" \
        "XM1 D1 G1 $first BODY $card m=[expr {2 * $fingers}]" \
        "XM2 D2 G2 $second BODY $card m=[expr {2 * $fingers}]" \
        "XMD BODY BODY BODY BODY $card m=[expr {2 * $dummies * $rows}]" \
        ".ends $cell"] \n]
}

# MAIN

lassign $argv list_path output
if {$output eq ""} {
    puts stderr "usage: tclsh schematic/primitives.tcl CELL_LIST OUTPUT_DIRECTORY"
    exit 2
}
if {[catch {
    file mkdir $output
    foreach {cell parameters} [read_cells $list_path] {
        set generator [dict get $parameters generator]
        if {$generator ni {pnp_array res_array cap_array device mirror pair}} {
            error "$cell: unknown generator '$generator'"
        }
        set text [$generator $cell [dict remove $parameters generator]]
        set handle [open [file join $output $cell.spice] w]
        puts $handle "* $cell, written by schematic/primitives.tcl from $list_path"
        puts $handle $text
        close $handle
    }
} message]} {
    puts stderr "primitives: $message"
    exit 1
}
