source [file join [file dirname [info script]] cell_list.tcl]
source [file join [file dirname [info script]] balance.tcl]
source [file join [file dirname [info script]] wiring.tcl]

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
    # Kit widths with the model suffix and the shortest segment that passes
    # DRC. Lengths are held to 10 nm, because the kit draws an odd number of
    # 5 nm steps 5 nm longer.
    set widths {
        0.35 {suffix 0p35 shortest 0.51}
        0.69 {suffix 0p69 shortest 0.51}
        1.41 {suffix 1p41 shortest 0.51}
        2.85 {suffix 2p85 shortest 0.51}
        5.73 {suffix 5p73 shortest 0.51}
    }
    set known {groups w l pattern dummies ring taps name}
    foreach key [dict keys $parameters] {
        if {$key ni $known} {
            error "$cell: unknown parameter '$key' (known: $known)"
        }
    }
    foreach key {groups w l} {
        if {![dict exists $parameters $key]} {
            error "$cell: parameter $key is required"
        }
    }
    set settings [dict merge [list pattern interdigitated dummies 1 ring 1 taps 0 name $cell] $parameters]

    # GROUPS
    set groups [dict get $settings groups]
    if {[catch {dict size $groups} count] || $count < 1} {
        error "$cell: groups must name each resistor with its unit count, got '$groups'"
    }
    if {[llength $groups] != 2 * $count} {
        error "$cell: each group may be named only once, got '$groups'"
    }
    foreach {group units} $groups {
        if {![regexp {^[A-CE-Z]$} $group]} {
            error "$cell: group '$group' must be one capital letter other than D"
        }
        if {![regexp {^[1-9][0-9]*$} $units]} {
            error "$cell: group $group needs a positive integer unit count, got '$units'"
        }
    }

    # SEGMENT
    set w [dict get $settings w]
    set width {}
    if {[regexp {^[0-9]+(\.[0-9]*)?$} $w]} {
        foreach kit_width [dict keys $widths] {
            if {abs($w - $kit_width) <= 1e-9} {
                set width $kit_width
            }
        }
    }
    if {$width eq {}} {
        error "$cell: w must be one of the kit widths [dict keys $widths], got '$w'"
    }
    set shortest [dict get $widths $width shortest]
    set l [dict get $settings l]
    if {![regexp {^[0-9]+(\.[0-9]*)?$} $l] || $l < $shortest - 1e-9} {
        error "$cell: l must be a length of at least $shortest um at w $width, got '$l'"
    }
    if {abs($l * 100 - round($l * 100)) > 1e-6} {
        error "$cell: l must lie on the 0.01 um grid, got '$l'"
    }

    # ROW
    set pattern [dict get $settings pattern]
    if {$pattern ni {interdigitated centroid}} {
        error "$cell: pattern must be interdigitated or centroid, got '$pattern'"
    }
    set dummies [dict get $settings dummies]
    if {![regexp {^[1-9][0-9]*$} $dummies]} {
        error "$cell: dummies must be at least one at each end, got '$dummies'"
    }
    set ring [dict get $settings ring]
    if {$ring ni {0 1}} {
        error "$cell: ring must be 0 or 1, got '$ring'"
    }
    set taps [dict get $settings taps]
    if {$taps ni {0 1}} {
        error "$cell: taps must be 0 or 1, got '$taps'"
    }
    if {$taps && !$ring} {
        error "$cell: taps 1 needs ring 1, got ring $ring"
    }
    foreach name [list $cell [dict get $settings name]] {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "$cell: bad cell name '$name'"
        }
    }

    # A centroid row reads the same both ways, so only the group in its
    # middle can have an odd count.
    set odd {}
    foreach {group units} $groups {
        if {$units % 2} {
            lappend odd $group
        }
    }
    if {$pattern eq "centroid" && [llength $odd] > 1} {
        error "$cell: a common centroid needs at most one group with an odd count, got [join $odd {, }]"
    }
    wiring::check $cell $groups $pattern $width $l $l $dummies $taps

    # NETLIST
    set device sky130_fd_pr__res_xhigh_po_[dict get $widths $width suffix]
    set ports {}
    set lines {}
    foreach {group units} $groups {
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
# dummy has both plates on BOT. Only an array with its tap ring has VSS. A
# pattern whose routing the layout cannot balance is refused here too.
proc cap_array {cell parameters} {
    # Unit sides the kit draws, held to 10 nm, and the smallest side with
    # dummies and without. A name key gives way to the cell's own name, as
    # it does in the layout build.
    set sides {2 30}
    set smallest {1 4.5 0 11}
    set known {rows columns w l pattern dummies ring name}
    foreach key [dict keys $parameters] {
        if {$key ni $known} {
            error "$cell: unknown parameter '$key' (known: $known)"
        }
    }
    foreach key {rows columns w l pattern} {
        if {![dict exists $parameters $key]} {
            error "$cell: parameter $key is required"
        }
    }
    set settings [dict merge {dummies 1 ring 1} $parameters]

    # GRID
    foreach key {rows columns} {
        set value [dict get $settings $key]
        if {![string is integer -strict $value] || $value < 2 || $value > 4} {
            error "$cell: $key must be an integer from 2 to 4, got '$value'"
        }
        set $key [expr {int($value)}]
    }

    # UNIT
    lassign $sides low high
    set size {}
    foreach key {w l} {
        set value [dict get $settings $key]
        if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || !($number >= $low - 1e-9 && $number <= $high + 1e-9)} {
            error "$cell: $key must be a number from $low to $high um, got '$value'"
        }
        if {abs($number / 0.01 - round($number / 0.01)) > 1e-6} {
            error "$cell: $key must lie on the 0.01 um grid, got '$value'"
        }
        dict set size $key [string trimright [string trimright [format %.2f $number] 0] .]
    }

    # PATTERN
    set pattern [dict get $settings pattern]
    if {[catch {llength $pattern} count]} {
        error "$cell: pattern must be a list of rows, got '$pattern'"
    }
    if {$count != $rows} {
        error "$cell: pattern must have $rows rows, got $count in '$pattern'"
    }
    set counts {}
    foreach row $pattern {
        if {![regexp {^[A-Z]+$} $row] || [string length $row] != $columns} {
            error "$cell: pattern row '$row' must be $columns capital letters"
        }
        foreach letter [split $row ""] {
            dict incr counts $letter
        }
    }
    set groups [lsort [dict keys $counts]]
    if {[llength $groups] != 2} {
        error "$cell: pattern must use exactly two letters, got '[join $groups ""]'"
    }

    # DUMMIES, RING, SMALLEST UNIT AND NAME
    set dummies [dict get $settings dummies]
    if {$dummies ni {0 1}} {
        error "$cell: dummies must be 0 or 1, got '$dummies'"
    }
    set ring [dict get $settings ring]
    if {$ring ni {0 1}} {
        error "$cell: ring must be 0 or 1, got '$ring'"
    }
    if {!$ring && $dummies} {
        error "$cell: an array without its tap ring has no dummies, got dummies $dummies"
    }
    foreach key {w l} {
        if {[dict get $size $key] < [dict get $smallest $dummies] - 1e-9} {
            error "$cell: $key must be at least [dict get $smallest $dummies] um with dummies $dummies, got '[dict get $settings $key]'"
        }
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        error "$cell: bad cell name '$cell'"
    }
    balance::check $cell [lrange $pattern 0 end] $groups [dict get $size w] [dict get $size l] $dummies

    # NETLIST
    set device sky130_fd_pr__cap_mim_m3_1
    set unit "w=[dict get $size w] l=[dict get $size l]"
    set lines {}
    foreach group $groups {
        lappend lines "XC$group $group BOT $device $unit m=[dict get $counts $group]"
    }
    if {$dummies} {
        set around [expr {2 * ($rows + $columns) + 4}]
        lappend lines "XCD BOT BOT $device $unit m=$around"
    }
    set ports [list {*}$groups BOT]
    if {$ring} {
        lappend ports VSS
    }
    return [join [list ".subckt $cell [join $ports]" {*}$lines ".ends $cell"] \n]
}

# MOS CELLS

# Keys of each MOS cell, and those it cannot go without. A name key gives
# way to the cell's own name, as it does in the layout build.
set mos_keys {
    device {known {polarity w l fingers dummies name} required {polarity w l}}
    mirror {known {type polarity ratio units cascode_units w l fingers dummies name} required {type polarity w l}}
    pair {known {polarity pattern source w l fingers dummies name} required {polarity pattern w l}}
}

proc mos_check_keys {cell kind parameters} {
    global mos_keys
    set known [dict get $mos_keys $kind known]
    foreach key [dict keys $parameters] {
        if {$key ni $known} {
            error "$cell: unknown parameter '$key' for a $kind (known: $known)"
        }
    }
    foreach key [dict get $mos_keys $kind required] {
        if {![dict exists $parameters $key]} {
            error "$cell: parameter $key is required for a $kind"
        }
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        error "$cell: a cell name must be a letter followed by letters, digits or underscores, got '$cell'"
    }
}

# Every unit of one cell has the same fingers, and each finger is written as
# a device of its own width, so m counts fingers. A dummy is one finger with
# every terminal on BODY, one or more at each end of every row.
proc mos_size {cell kind parameters} {
    mos_check_keys $cell $kind $parameters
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
    foreach key {w l} {
        set value [dict get $parameters $key]
        if {![regexp {^[0-9]+(\.[0-9]*)?$} $value] || [scan $value %f] > 100} {
            error "$cell: $key must be a decimal length up to 100 um, got '$value'"
        }
    }
    set w [dict get $parameters w]
    set finger [expr {[scan $w %f] / $fingers}]
    set l [scan [dict get $parameters l] %f]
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
    lassign [mos_size $cell device $parameters] card fingers dummies
    return [join [list \
        ".subckt $cell DRAIN GATE SOURCE BODY" \
        "XM DRAIN GATE SOURCE BODY $card m=$fingers" \
        "XMD BODY BODY BODY BODY $card m=[expr {2 * $dummies}]" \
        ".ends $cell"] \n]
}

# The input side takes two units where an odd ratio keeps one unit off the
# centroid. The cascode's mirror gates hang on IN.
proc mirror {cell parameters} {
    lassign [mos_size $cell mirror $parameters] card fingers dummies
    set type [dict get $parameters type]
    if {$type ni {simple cascode}} {
        error "$cell: type must be simple or cascode, got '$type'"
    }
    set given {}
    foreach key {ratio units} {
        if {[dict exists $parameters $key]} {
            lappend given $key
        }
    }
    if {[llength $given] != 1} {
        error "$cell: a mirror takes either ratio or units, got [expr {[llength $given] ? "both" : "neither"}]"
    }

    # UNIT COUNTS
    # Devices in port order, each with its units and its cascode's units
    if {$given eq "ratio"} {
        set ratio [dict get $parameters ratio]
        if {![regexp {^[1-4]$} $ratio]} {
            error "$cell: ratio must be 1 to 4, got '$ratio'"
        }
        if {[dict exists $parameters cascode_units]} {
            error "$cell: cascode_units needs units, not ratio, got cascode_units '[dict get $parameters cascode_units]'"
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
    lassign [mos_size $cell pair $parameters] card fingers dummies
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
        if {![dict exists $parameters generator]} {
            error "$cell: names no generator"
        }
        if {[dict exists $parameters name] && [dict get $parameters name] ne $cell} {
            error "$cell: a name key must repeat the cell's own name, got '[dict get $parameters name]'"
        }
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
