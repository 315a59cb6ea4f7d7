set frequency 1e6

source [file join [file dirname [info script]] .. .. schematic cell_list.tcl]
source [file join [file dirname [info script]] .. deck.tcl]

lassign $argv list_path output
if {$output eq ""} {
    puts stderr "usage: tclsh benches/cap_array/ratio.tcl CELL_LIST DECK"
    exit 2
}
if {[catch {
    set instances {}
    set measures {}
    foreach {cell parameters} [read_cells $list_path] {
        if {[dict get $parameters generator] ne "cap_array"} {
            error "$cell: not a capacitor array"
        }
        set counts {}
        foreach letter [split [join [dict get $parameters pattern] ""] ""] {
            dict incr counts $letter
        }
        set groups [lsort [dict keys $counts]]
        if {[llength $groups] != 2} {
            error "$cell: the bench takes two groups"
        }
        set ports [list {*}$groups BOT]
        set ring 1
        if {[dict exists $parameters ring]} {
            set ring [dict get $parameters ring]
        }
        switch -exact -- $ring {
            1 {lappend ports VSS}
            0 {}
            default {error "$cell: ring must be 0 or 1, got '$ring'"}
        }

        # One copy of the array for each group: the group's top plate is
        # driven and every other port is held at ground. The group's
        # capacitance is the current into BOT; the current of the driven
        # source (the group to every port) is printed beside it.
        set capacitance {}
        set whole {}
        foreach driven $groups {
            set copy ${cell}_$driven
            set nodes {}
            foreach port $ports {
                lappend nodes ${copy}_$port
                if {$port eq $driven} {
                    lappend instances "V${copy}_$port ${copy}_$port 0 dc 0 ac 1"
                } else {
                    lappend instances "V${copy}_$port ${copy}_$port 0 0"
                }
            }
            lappend instances "X$copy [join $nodes] $cell"
            set units [dict get $counts $driven]
            lappend capacitance "abs(imag(i(V${copy}_BOT))) / (2 * pi * $frequency) / $units"
            lappend whole "abs(imag(i(V${copy}_$driven))) / (2 * pi * $frequency) / $units"
        }
        lassign $capacitance first second
        lassign $whole whole_first whole_second
        lappend measures "echo $cell" \
            "let error_pct = 100 * (($second) / ($first) - 1)" \
            "print error_pct" \
            "let whole_port_error_pct = 100 * (($whole_second) / ($whole_first) - 1)" \
            "print whole_port_error_pct"
    }

    write_deck $output "cap_array: capacitance ratio of each array at $frequency Hz" \
        benches/cap_array/ratio.tcl $list_path \
        $instances "ac lin 1 $frequency $frequency" $measures
} message]} {
    puts stderr "ratio: $message"
    exit 1
}
