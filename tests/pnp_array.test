package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require pastrel

# Every refusal names the cell after the generator, here the name key or
# the default for N. The name is checked here and cut, so that the cases
# below read the rest of the message.
proc refused {parameters} {
    set name pnp_array
    if {[dict exists $parameters name]} {
        set name [dict get $parameters name]
    } elseif {[dict exists $parameters n] && [string is integer -strict [dict get $parameters n]]} {
        set name pnp_array_n[dict get $parameters n]
    }
    set failed [catch {pastrel::pnp_array $parameters} message]
    set prefix "pnp_array: cell $name: "
    if {[string first $prefix $message] == 0} {
        set message "pnp_array: [string range $message [string length $prefix] end]"
    }
    return [list $failed $message [cellname list exists $name]]
}

# PARAMETERS

test refusal-names-cell {a refusal names the generator, the cell and the value} {
    list [catch {pastrel::pnp_array {n 9 name pnp_named}} message] $message
} {1 {pnp_array: cell pnp_named: n must be an integer from 1 to 8, got '9'}}

test refusal-names-default {without a name key a refusal names the default cell for N} {
    list [catch {pastrel::pnp_array {n 8 unit W1p00L1p00}} message] $message
} {1 {pnp_array: cell pnp_array_n8: unknown unit 'W1p00L1p00' (known: W3p40L3p40 W0p68L0p68)}}

test refuse-n0 {N = 0 is refused and no cell is made} {
    refused {n 0 name refused_n0}
} {1 {pnp_array: n must be an integer from 1 to 8, got '0'} 0}

test refuse-n9 {N = 9 is refused and no cell is made} {
    refused {n 9 name refused_n9}
} {1 {pnp_array: n must be an integer from 1 to 8, got '9'} 0}

test refuse-fraction {a non-integer N is refused} {
    refused {n 2.5 name refused_fraction}
} {1 {pnp_array: n must be an integer from 1 to 8, got '2.5'} 0}

test refuse-word {N given as a word is refused} {
    refused {n eight name refused_word}
} {1 {pnp_array: n must be an integer from 1 to 8, got 'eight'} 0}

test refuse-unit {an unknown unit is refused} {
    refused {n 8 unit W1p00L1p00 name refused_unit}
} {1 {pnp_array: unknown unit 'W1p00L1p00' (known: W3p40L3p40 W0p68L0p68)} 0}

test refuse-key {an unknown parameter is refused} {
    refused {n 8 ratio 8 name refused_key}
} {1 {pnp_array: unknown parameter 'ratio' (known: n unit name)} 0}

test refuse-missing {a missing N is refused} {
    refused {unit W3p40L3p40 name refused_missing}
} {1 {pnp_array: parameter n is required} 0}

test refuse-list {parameters that are not a dict are refused} {
    lrange [refused {n}] 0 0
} 1

test refuse-name {a cell name Magic cannot file is refused} {
    refused {n 8 name {two words}}
} {1 {pnp_array: bad cell name 'two words'} 0}

# PATTERNS

test patterns {every N has k units on side A and k * N on side B, k = 2 for odd N} {
    set result {}
    for {set n 1} {$n <= 8} {incr n} {
        set checked [pastrel::pnp_array_check [list n $n]]
        set joined [join [dict get $checked rows] ""]
        lappend result $n [dict get $checked k] [regexp -all B $joined]
    }
    set result
} {1 2 2 2 1 2 3 2 6 4 1 4 5 2 10 6 1 6 7 2 14 8 1 8}

test small-unit {the small unit is accepted and drawn} {
    set name [pastrel::pnp_array {n 2 unit W0p68L0p68 name small_n2}]
    list $name [lindex [cellname list children $name] 0]
} {small_n2 sky130_fd_pr__rf_pnp_05v5_W0p68L0p68}

# DRIVER

set magic [list magic -dnull -noconsole -rcfile \
               [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).magicrc]]

foreach {cell reason} {
    pnp_array_bad_n0 {got '0'}
    pnp_array_bad_n9 {got '9'}
    pnp_array_bad_half {got '2.5'}
    pnp_array_bad_unit {unknown unit 'W1p00L1p00'}
} {
    test driver-$cell "the layout driver refuses $cell and writes no file" {
        set failed [catch {
            exec env CELL=$cell CELL_LIST=[file join $root tests cases cells_bad.txt] \
                {*}$magic [file join $root layout build.tcl] 2>@1
        } output]
        list $failed [string match "*$reason*" $output] \
            [file exists [file join $root build mag $cell.mag]] \
            [file exists [file join $root build gds $cell.gds]]
    } {1 1 0 0}
}

foreach {cell reason} {
    pnp_array_odd {cell pnp_array_odd: its line must hold key value pairs, got 'generator pnp_array n 8 unit'}
    pnp_array_nameless {cell pnp_array_nameless names no generator}
    pnp_array_renamed {cell pnp_array_renamed: a name key must repeat the cell's own name, got 'two words'}
} {
    test driver-$cell "the layout driver refuses $cell, naming the cell" {
        set failed [catch {
            exec env CELL=$cell CELL_LIST=[file join $root tests cases cells_build_garbled.txt] \
                {*}$magic [file join $root layout build.tcl] 2>@1
        } output]
        list $failed [string match "*$reason*" $output] [file exists [file join $root build mag $cell.mag]]
    } {1 1 0}
}

test driver-unknown {the layout driver refuses a cell in no list} {
    set failed [catch {
        exec env CELL=no_such_cell {*}$magic [file join $root layout build.tcl] 2>@1
    } output]
    list $failed [string match "*no_such_cell is in no list*" $output]
} {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
quit [expr {$failed > 0}] -noprompt
