proc read_cells {path} {
    set cells {}
    set handle [open $path]
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count % 2 != 1} {
            close $handle
            error "$path:$number: expected a cell name and key value pairs"
        }
        lappend cells [lindex $line 0] [lrange $line 1 end]
    }
    close $handle
    return $cells
}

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
        if {$generator ni {pnp_array}} {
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
