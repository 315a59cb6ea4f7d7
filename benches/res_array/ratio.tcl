set volts_per_unit 0.1

source [file join [file dirname [info script]] .. .. schematic cell_list.tcl]
source [file join [file dirname [info script]] .. deck.tcl]

lassign $argv list_path output
if {$output eq ""} {
    puts stderr "usage: tclsh benches/res_array/ratio.tcl CELL_LIST DECK"
    exit 2
}
if {[catch {
    set instances {}
    set measures {}
    foreach {cell parameters} [read_cells $list_path] {
        if {[dict get $parameters generator] ne "res_array"} {
            error "$cell: not a resistor array"
        }
        set groups [dict get $parameters groups]
        set taps [expr {[dict exists $parameters taps] ? [dict get $parameters taps] : 0}]
        if {$taps ni {0 1}} {
            error "$cell: taps must be 0 or 1, got '$taps'"
        }
        set nodes {}
        foreach {group units} $groups {
            if {![string is integer -strict $units] || $units < 1} {
                error "$cell: group $group needs a positive unit count"
            }
            set high ${cell}_${group}1
            set low ${cell}_${group}2

            # Each junction port stays open on a node of its own.
            lappend nodes $high
            if {$taps} {
                for {set unit 1} {$unit < $units} {incr unit} {
                    lappend nodes ${cell}_${group}_$unit
                }
            }
            lappend nodes $low
            lappend instances \
                "V${cell}_$group $high 0 [format %.3f [expr {$volts_per_unit * $units}]]" \
                "V${cell}_${group}_sense $low 0 0"
        }
        lappend instances "X$cell [join $nodes] 0 $cell"

        # Each group's resistance per unit, from the current its sense
        # source carries.
        set per_unit {}
        foreach {group units} $groups {
            lappend per_unit "v(${cell}_${group}1) / i(V${cell}_${group}_sense) / $units"
        }
        if {[dict size $groups] == 2} {
            lassign $per_unit first second
            lappend measures "echo $cell" \
                "let error_pct = 100 * (($second) / ($first) - 1)" \
                "print error_pct"
        } elseif {[dict size $groups] == 1} {
            # A single resistor is held against one kit unit of the same
            # width and length, simulated beside it.
            set device sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f [dict get $parameters w]]]
            lappend instances \
                "V${cell}_unit ${cell}_unit 0 $volts_per_unit" \
                "V${cell}_unit_sense ${cell}_unit_low 0 0" \
                "X${cell}_unit ${cell}_unit ${cell}_unit_low 0 $device l=[dict get $parameters l]"
            lappend measures "echo $cell" \
                "let error_pct = 100 * (([lindex $per_unit 0]) / (v(${cell}_unit) / i(V${cell}_unit_sense)) - 1)" \
                "print error_pct"
        } else {
            error "$cell: the bench takes one or two groups"
        }
    }

    write_deck $output "res_array: resistance ratio of each array at $volts_per_unit V per unit" \
        benches/res_array/ratio.tcl $list_path \
        $instances op $measures
} message]} {
    puts stderr "ratio: $message"
    exit 1
}
