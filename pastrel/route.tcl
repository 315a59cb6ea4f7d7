namespace eval pastrel {
    variable grid 0.005
}

# CELLS

proc pastrel::check_keys {generator parameters known required} {
    if {[catch {dict size $parameters}]} {
        error "$generator: parameters must be a dict, got '$parameters'"
    }
    foreach key [dict keys $parameters] {
        if {$key ni $known} {
            error "$generator: unknown parameter '$key' (known: $known)"
        }
    }
    foreach key $required {
        if {![dict exists $parameters $key]} {
            error "$generator: parameter $key is required"
        }
    }
}

# The cell that a refusal names: the name key where the parameters hold one,
# or else the generator's default.
proc pastrel::cell_name {parameters default} {
    if {![catch {dict exists $parameters name} named] && $named} {
        return [dict get $parameters name]
    }
    return $default
}

# Runs a generator's command in the caller and names the cell in any
# refusal, after the generator's own name.
proc pastrel::naming {generator name command} {
    try {
        return [uplevel 1 $command]
    } on error message {
        set prefix "$generator: "
        if {[string first $prefix $message] == 0} {
            set message [string range $message [string length $prefix] end]
        }
        error "$generator: cell $name: $message"
    }
}

# A fresh cell in memory, so that a file of the same name on the search
# path is never read back in.
proc pastrel::new_cell {generator name} {
    if {[cellname list exists $name] ne "0"} {
        error "$generator: the cell already exists in this session"
    }
    cellname create $name
    load $name
    select top cell
    edit
}

# BOXES IN MICRONS

proc pastrel::snap {value} {
    variable grid
    return [format %.3f [expr {round(double($value) / $grid) * $grid}]]
}

proc pastrel::place_box {x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

proc pastrel::rect {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    paint $layer
}

# CONTACTS

# li1 to metal1. Metal1 overlaps the cut region by 0.06 on every side, which
# covers both the all-round and the one-direction enclosure rules.
proc pastrel::mcon {x1 y1 x2 y2} {
    rect li $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] \
        [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# metal1 to metal2, 0.26 um drawn including its enclosure
proc pastrel::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal2 to metal3, drawn 0.30 um over the 0.28 um minimum
proc pastrel::via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# WIRES

proc pastrel::wire_vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc pastrel::wire_horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# GUARD RING

# A closed tap ring painted in the edited cell itself, with its inner edge
# on the given box: tap, contacts, li1 and metal1 all around. A p-tap
# unless an n-tap's types are given. Returns the outer edge.
proc pastrel::substrate_ring {x1 y1 x2 y2 {width 0.6} {tap psubdiff} {contact psc}} {
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] \
                   [expr {$x2 + $width}] [expr {$y2 + $width}]]
    lassign $outer ox1 oy1 ox2 oy2
    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] \
        [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $y1 $x1 $y2] \
        [list $x2 $y1 $ox2 $y2]]

    foreach side $sides {
        lassign $side sx1 sy1 sx2 sy2
        rect $tap {*}$side
        rect li {*}$side
        rect $contact [expr {$sx1 + 0.12}] [expr {$sy1 + 0.12}] \
            [expr {$sx2 - 0.12}] [expr {$sy2 - 0.12}]
        rect metal1 {*}$side
        rect mcon [expr {$sx1 + 0.12}] [expr {$sy1 + 0.12}] \
            [expr {$sx2 - 0.12}] [expr {$sy2 - 0.12}]
    }
    return $outer
}

# PINS

proc pastrel::pin {name layer index x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c $layer
    select area label
    port make $index
    port $name class inout
    select clear
}
