source [file join [file dirname [info script]] .. schematic cell_list.tcl]

namespace eval bench_cells {
    # Signed off on DRC, LVS and extraction alone: a 1:1 PNP array has no VBE
    # difference, and a single device no ratio.
    variable unmeasured_cells {pnp_array_n1}
    variable unmeasured_generators {device}
}

# Deck paths of a configuration's benches, relative to the project's root
proc bench_cells::decks {configuration} {
    set handle [open $configuration]
    set text [read $handle]
    close $handle
    set decks [regexp -all -inline -line {^\s*deck\s*=\s*"([^"]+)"} $text]
    if {$decks eq {}} {
        error "$configuration: names no deck"
    }
    return [lmap {line deck} $decks {set deck}]
}

# Cells that a deck both instantiates and prints a figure for, after an echo
# of the cell's name. An X line's subcircuit is its last word that is not a
# parameter.
proc bench_cells::measured {decks} {
    set instantiated {}
    set echoed {}
    foreach deck $decks {
        set handle [open $deck]
        set text [read $handle]
        close $handle
        foreach line [split [regsub -all {\n\+} $text " "] \n] {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            if {[string index $line 0] in {X x}} {
                lappend instantiated [lindex [lsearch -all -inline -not $words *=*] end]
            } elseif {[lindex $words 0] eq "echo" && [llength $words] > 1} {
                lappend echoed [lindex $words 1]
            }
        }
    }
    set measured {}
    foreach cell [lsort -unique $instantiated] {
        if {$cell in $echoed} {
            lappend measured $cell
        }
    }
    return $measured
}

# Listed cells that none of the decks reads, in list order
proc bench_cells::unread {list_path decks} {
    variable unmeasured_cells
    variable unmeasured_generators
    set measured [measured $decks]
    set cells [read_cells $list_path]
    if {$cells eq {}} {
        error "$list_path: lists no cell"
    }
    set unread {}
    foreach {cell parameters} $cells {
        if {$cell in $unmeasured_cells} {
            continue
        }
        if {[dict exists $parameters generator]
            && [dict get $parameters generator] in $unmeasured_generators} {
            continue
        }
        if {[string tolower $cell] ni $measured} {
            lappend unread $cell
        }
    }
    return $unread
}
