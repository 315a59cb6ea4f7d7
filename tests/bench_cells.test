package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root check bench_cells.tcl]

proc unread_by {args} {
    global cases
    set decks [lmap name $args {file join $cases bench_cells_$name.sp}]
    return [bench_cells::unread [file join $cases bench_cells_list.txt] $decks]
}

# CASES

# The list's 1:1 array and single device are in no deck.
test read-both {a deck that places and prints both arrays leaves none unread, in any case and across a continued line} {
    unread_by both
} {}

test read-first-only {an array that no deck reads is named, though its name starts with one that is read} {
    unread_by first
} {cell_ab}

test read-second-only {an array whose name is the start of a read one is named} {
    unread_by second
} {cell_a}

test read-two-decks {two decks together read both, in either order} {
    list [unread_by first second] [unread_by second first]
} {{} {}}

test read-placed-not-printed {an array placed with no figure of its own is unread} {
    unread_by silent
} {cell_ab}

test read-printed-not-placed {an array named in an echo but never placed is unread} {
    unread_by unplaced
} {cell_ab}

test read-no-deck {a list read against no deck names every measured cell} {
    unread_by
} {cell_a cell_ab}

test decks-of-configuration {the decks of a configuration, in its order} {
    bench_cells::decks [file join $cases bench_cells_config.toml]
} {tests/cases/bench_cells_first.sp tests/cases/bench_cells_second.sp}

test decks-none {a configuration without a deck fails} -body {
    bench_cells::decks [file join $cases bench_cells_config_none.toml]
} -returnCodes error -match glob -result {*names no deck}

test decks-missing-configuration {a missing configuration fails} -body {
    bench_cells::decks [file join $cases bench_cells_none.toml]
} -returnCodes error -match glob -result {couldn't open*}

test read-missing-deck {a missing deck fails} -body {
    unread_by first none
} -returnCodes error -match glob -result {couldn't open*}

test read-missing-list {a missing list fails} -body {
    bench_cells::unread [file join $cases bench_cells_none.txt] [list [file join $cases bench_cells_both.sp]]
} -returnCodes error -match glob -result {couldn't open*}

test read-garbled-list {a list line with a key and no value fails} -body {
    bench_cells::unread [file join $cases cells_garbled.txt] [list [file join $cases bench_cells_both.sp]]
} -returnCodes error -match glob -result {*expected key value pairs*}

test read-empty-list {a list of no cells fails} -body {
    bench_cells::unread [file join $cases bench_cells_empty.txt] [list [file join $cases bench_cells_both.sp]]
} -returnCodes error -match glob -result {*lists no cell}

# BUILT DECKS

# Each list's configuration shares its name, and its decks are those that
# make wrote under build/bench.
foreach list_path [lsort [glob -directory [file join $root cells] *.txt]] {
    set name [file rootname [file tail $list_path]]
    test built-$name "every cell of $name is read by a deck of its configuration" {
        set decks [lmap deck [bench_cells::decks [file join $root signoff $name.toml]] {
            file join $root $deck
        }]
        bench_cells::unread $list_path $decks
    } {}
}

set failed $::tcltest::numTests(Failed)
cleanupTests
quit [expr {$failed > 0}] -noprompt
