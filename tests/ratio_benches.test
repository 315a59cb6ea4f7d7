package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests ratio_benches]
file delete -force $work
file mkdir $work

proc write_deck {kind list_text} {
    global root work
    set list_path [file join $work $kind.txt]
    set handle [open $list_path w]
    puts $handle $list_text
    close $handle
    set deck [file join $work $kind.sp]
    file delete -force $deck
    set failed [catch {exec tclsh [file join $root benches $kind ratio.tcl] $list_path $deck 2>@1}]
    set text ""
    if {[file exists $deck]} {
        set handle [open $deck]
        set text [read $handle]
        close $handle
    }
    return [list $failed $text]
}

# RESISTORS

test res-two-groups {a pair is driven at 0.1 V per unit and its error printed} {
    lassign [write_deck res_array "cell_a  generator res_array  groups {A 1 B 4}  w 0.69  l 6.9"] failed text
    list $failed [regexp {Vcell_a_A cell_a_A1 0 0\.100} $text] [regexp {Vcell_a_B cell_a_B1 0 0\.400} $text] \
        [regexp {/ 4\) / \(v\(cell_a_A1\) / i\(Vcell_a_A_sense\) / 1\)} $text]
} {0 1 1 1}

test res-one-group {a single resistor is held against one kit segment of its size} {
    lassign [write_deck res_array "cell_b  generator res_array  groups {A 10}  w 0.69  l 20.01"] failed text
    list $failed [regexp {sky130_fd_pr__res_xhigh_po_0p69 l=20.01} $text] [regexp {/ 10\) /} $text]
} {0 1 1}

test res-three-groups {three resistors in one cell fail} {
    lindex [write_deck res_array "cell_c  generator res_array  groups {A 1 B 1 C 1}  w 0.69  l 6.9"] 0
} 1

test res-zero-units {a group of no units fails} {
    lindex [write_deck res_array "cell_d  generator res_array  groups {A 0 B 1}  w 0.69  l 6.9"] 0
} 1

test res-wrong-generator {a cell of another generator fails} {
    lindex [write_deck res_array "cell_e  generator pnp_array  n 8"] 0
} 1

test res-garbled {a line with a key and no value fails} {
    lindex [write_deck res_array "cell_f  generator res_array  groups"] 0
} 1

test res-missing {a missing list fails} {
    global root work
    catch {exec tclsh [file join $root benches res_array ratio.tcl] [file join $work none.txt] [file join $work none.sp] 2>@1}
} 1

# CAPACITORS

test cap-counts {each group is driven in its own copy and divided by its unit count} {
    lassign [write_deck cap_array "cell_g  generator cap_array  rows 2 columns 2  w 20 l 20  pattern {AB BB}"] failed text
    list $failed [regexp {Vcell_g_A_A cell_g_A_A 0 dc 0 ac 1} $text] [regexp {Vcell_g_B_B cell_g_B_B 0 dc 0 ac 1} $text] \
        [regexp {/ 3\) / \(abs\(imag\(i\(Vcell_g_A_A\)\)\) / \(2 \* pi \* 1e6\) / 1\)} $text]
} {0 1 1 1}

test cap-counts-reversed {the larger group first gives the reversed counts} {
    lassign [write_deck cap_array "cell_h  generator cap_array  rows 2 columns 2  w 20 l 20  pattern {BA AA}"] failed text
    list $failed [regexp {/ 1\) / \(abs\(imag\(i\(Vcell_h_A_A\)\)\) / \(2 \* pi \* 1e6\) / 3\)} $text]
} {0 1}

test cap-one-group {a pattern of one letter fails} {
    lindex [write_deck cap_array "cell_i  generator cap_array  rows 2 columns 2  w 20 l 20  pattern {AA AA}"] 0
} 1

test cap-wrong-generator {a cell of another generator fails} {
    lindex [write_deck cap_array "cell_j  generator res_array  groups {A 1 B 1}  w 0.69  l 6.9"] 0
} 1

set failed $::tcltest::numTests(Failed)
cleanupTests
quit [expr {$failed > 0}] -noprompt
