package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests primitives]
file delete -force $work
file mkdir $work

proc write_schematics {list_name} {
    global root work
    return [catch {
        exec tclsh [file join $root schematic primitives.tcl] \
            [file join $root tests cases $list_name] $work 2>@1
    } output]
}

proc schematic_of {cell} {
    global work
    set handle [open [file join $work $cell.spice]]
    set text [read $handle]
    close $handle
    return [lrange [split [string trim $text] \n] 1 end]
}

test written {the schematics of N = 1, 7 and 8 hold k and k * N units} {
    write_schematics cells_schematic.txt
    list [schematic_of case_n1] [schematic_of case_n7] [schematic_of case_n8]
} [list \
    {{.subckt case_n1 EA EB VSS} {XQA VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40 m=2} {XQB VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40 m=2} {.ends case_n1}} \
    {{.subckt case_n7 EA EB VSS} {XQA VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40 m=2} {XQB VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40 m=14} {.ends case_n7}} \
    {{.subckt case_n8 EA EB VSS} {XQA VSS VSS EA sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1} {XQB VSS VSS EB sky130_fd_pr__pnp_05v5_W0p68L0p68 m=8} {.ends case_n8}}]

test bad-n {N = 9 fails} {
    write_schematics cells_bad_n.txt
} 1

test bad-n0 {N = 0 fails} {
    write_schematics cells_bad_n0.txt
} 1

test written-resistors {each resistor is its units in series, and each dummy sits on VSS} {
    write_schematics cells_passives.txt
    list [schematic_of case_res] [schematic_of case_ptat]
} [list \
    {{.subckt case_res A1 A2 B1 B2 VSS} {XRA1 A1 A2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.9} {XRB1 B1 B_1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.9} {XRB2 B_1 B2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.9} {XRD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.9} {XRD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.9} {.ends case_res}} \
    {{.subckt case_ptat A1 A2 VSS} {XRA1 A1 A_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRA2 A_1 A_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRA3 A_2 A2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRD3 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRD4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {.ends case_ptat}}]

test written-resistors-taps {with taps each junction is a port between its resistor's ends, and the nets are the same without} {
    list [write_schematics cells_res_taps.txt] [schematic_of case_taps] [schematic_of case_taps_off]
} [list 0 \
    {{.subckt case_taps A1 A_1 A_2 A2 B1 B_1 B2 VSS} {XRA1 A1 A_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRA2 A_1 A_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRA3 A_2 A2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRB1 B1 B_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRB2 B_1 B2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {.ends case_taps}} \
    {{.subckt case_taps_off A1 A2 B1 B2 VSS} {XRA1 A1 A_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRA2 A_1 A_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRA3 A_2 A2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRB1 B1 B_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRB2 B_1 B2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {.ends case_taps_off}}]

foreach {list_name cell value} {
    cells_bad_res_taps case_res_taps_two 2
    cells_bad_res_taps_below case_res_taps_below -1
    cells_bad_res_taps_word case_res_taps_word yes
    cells_bad_res_taps_empty case_res_taps_empty {}
} {
    test $list_name "taps '$value' fails, naming the cell and the value, and writes no netlist" -body {
        set failed [catch {
            exec tclsh [file join $root schematic primitives.tcl] \
                [file join $root tests cases $list_name.txt] $work 2>@1
        } output]
        list $failed [lindex [split $output \n] 0] [file exists [file join $work $cell.spice]]
    } -result [list 1 "primitives: $cell: taps must be 0 or 1, got '$value'" 0]
}

# Returns the exit status, the first line printed and whether the cell's
# netlist was written.
proc refused_resistor {list_name cell} {
    global root work
    set failed [catch {
        exec tclsh [file join $root schematic primitives.tcl] \
            [file join $root tests cases $list_name.txt] $work 2>@1
    } output]
    return [list $failed [lindex [split $output \n] 0] [file exists [file join $work $cell.spice]]]
}

# The older cases name their cells case_res_n, _w, _l and _d.
set older_cells {units case_res_n width case_res_w length case_res_l dummies case_res_d}
foreach {label about message} {
    key {an unknown parameter}
        {unknown parameter 'ratio' (known: groups w l pattern dummies ring taps name)}
    no_groups {no groups} {parameter groups is required}
    no_w {no width} {parameter w is required}
    no_l {no length} {parameter l is required}
    groups_empty {an empty group list}
        {groups must name each resistor with its unit count, got ''}
    groups_odd {a group without a count}
        {groups must name each resistor with its unit count, got 'A 1 B'}
    groups_repeated {a group named twice} {each group may be named only once, got 'A 1 A 2'}
    letter_lowercase {a lowercase group letter} {group 'a' must be one capital letter other than D}
    letter_dummy {the dummy letter D as a group} {group 'D' must be one capital letter other than D}
    letter_two {a two-letter group} {group 'AB' must be one capital letter other than D}
    units {a resistor of no units} {group A needs a positive integer unit count, got '0'}
    units_hex {a unit count in hexadecimal} {group A needs a positive integer unit count, got '0x2'}
    units_fraction {a unit count of 1.5} {group A needs a positive integer unit count, got '1.5'}
    width {a width 10 nm over a kit width}
        {w must be one of the kit widths 0.35 0.69 1.41 2.85 5.73, got '0.70'}
    width_near {a width 1 nm over a kit width}
        {w must be one of the kit widths 0.35 0.69 1.41 2.85 5.73, got '0.351'}
    width_word {a width given as a word}
        {w must be one of the kit widths 0.35 0.69 1.41 2.85 5.73, got 'wide'}
    short_w0p35 {a length 10 nm under the shortest at w 0.35}
        {l must be a length of at least 0.51 um at w 0.35, got '0.50'}
    short_w0p69 {a length 10 nm under the shortest at w 0.69}
        {l must be a length of at least 0.51 um at w 0.69, got '0.50'}
    short_w1p41 {a length 10 nm under the shortest at w 1.41}
        {l must be a length of at least 0.51 um at w 1.41, got '0.50'}
    short_w2p85 {a length 10 nm under the shortest at w 2.85}
        {l must be a length of at least 0.51 um at w 2.85, got '0.50'}
    short_w5p73 {a length 10 nm under the shortest at w 5.73}
        {l must be a length of at least 0.51 um at w 5.73, got '0.50'}
    length {a length 15 nm under the shortest}
        {l must be a length of at least 0.51 um at w 0.69, got '0.495'}
    grid {a length 3 nm off the grid} {l must lie on the 0.01 um grid, got '6.903'}
    grid_odd {a length of an odd number of 5 nm steps} {l must lie on the 0.01 um grid, got '6.905'}
    length_word {a length given as a word}
        {l must be a length of at least 0.51 um at w 0.69, got 'long'}
    length_exponent {a length in exponent form}
        {l must be a length of at least 0.51 um at w 0.69, got '7e0'}
    pattern {an unknown pattern} {pattern must be interdigitated or centroid, got 'mirrored'}
    centroid_odd {a centroid with two odd groups}
        {a common centroid needs at most one group with an odd count, got A, B}
    dummies {no dummies} {dummies must be at least one at each end, got '0'}
    dummies_hex {dummies in hexadecimal} {dummies must be at least one at each end, got '0x1'}
    ring_two {a ring setting of 2} {ring must be 0 or 1, got '2'}
    ring_word {a ring setting given as a word} {ring must be 0 or 1, got 'none'}
    taps_ring0 {taps without a ring} {taps 1 needs ring 1, got ring 0}
    name {a name key that differs from the cell, with a space} {a name key must repeat the cell's own name, got 'two words'}
    wiring {a 1:2 centroid at w 5.73 10 nm short of its wiring bound}
        {l must be at least 8.85 um at w 5.73 for groups {A 1 B 2} centroid, got '8.84': the wiring per unit of B exceeds that of A by 6.68 ohm, over 0.25 % of a 2671.2 ohm segment at the fast corner}
    wiring_swapped {the same array with its counts swapped}
        {l must be at least 8.85 um at w 5.73 for groups {A 2 B 1} centroid, got '8.84': the wiring per unit of A exceeds that of B by 6.68 ohm, over 0.25 % of a 2671.2 ohm segment at the fast corner}
    wiring_ringless {a 2:3 row without its ring at w 5.73 10 nm short of its wiring bound}
        {l must be at least 2.67 um at w 5.73 for groups {A 2 B 3} interdigitated, got '2.66': the wiring per unit of B exceeds that of A by 2.06 ohm, over 0.25 % of a 823.3 ohm segment at the fast corner}
    wiring_single {a tapped string of four at w 0.69 10 nm short of its wiring bound}
        {l must be at least 7.65 um at w 0.69 for groups {A 4} interdigitated, got '7.64': the wiring per unit of A exceeds that of a kit segment by 51.24 ohm, over 0.25 % of a 20481.8 ohm segment at the fast corner}
} {
    set cell case_res_$label
    if {[dict exists $older_cells $label]} {
        set cell [dict get $older_cells $label]
    }
    test refuse-res-$label "$about fails, naming the cell and the value, and writes no netlist" \
        [list refused_resistor cells_bad_res_$label $cell] [list 1 "primitives: $cell: $message" 0]
}

test written-resistors-bound {arrays at their wiring bound are written} {
    list [write_schematics cells_res_bound.txt] [lindex [schematic_of case_bound_w5p73] 1] \
        [lindex [schematic_of case_bound_single] 0]
} {0 {XRA1 A1 A2 VSS sky130_fd_pr__res_xhigh_po_5p73 l=8.85} {.subckt case_bound_single A1 A_1 A_2 A_3 A2 VSS}}

namespace eval writer {
    source [file join $::root schematic wiring.tcl]
}

test wiring-order {the writer's rows spread each group and mirror a centroid, in either order of counts} {
    lmap {groups pattern} {{A 1 B 2} centroid {A 2 B 1} centroid {A 2 B 2} centroid {A 2 B 2} interdigitated
                           {A 2 B 3} centroid {A 3 B 2} centroid {A 2 B 5} centroid {A 10} interdigitated} {
        writer::wiring::order $groups $pattern
    }
} {BAB ABA ABBA ABAB BABAB ABABA BABBBAB AAAAAAAAAA}

test wiring-links {the writer's ports and jumpers, with each jumper's level and span} {
    writer::wiring::links {A 1 B 2} DBABD
} {{A1 bottom 0 0} {A2 top 1 0} {B1 bottom 0 0} {B2 bottom 0 0} {B_1 top 0 2}}

# In D BABBBAB D the top jumper of A, columns 2 to 6, overlaps B_1 (1 to 3)
# and goes a level out, and B_3 (4 to 5) shares the first level with B_1.
test wiring-levels {overlapping jumpers at one end take levels outward, others share} {
    lmap link [writer::wiring::links {A 2 B 5} DBABBBABD] {
        if {[string index [lindex $link 0] 1] ne "_"} continue
        set link
    }
} {{B_2 bottom 0 1} {B_4 bottom 0 2} {B_1 top 0 2} {A_1 top 1 4} {B_3 top 0 1}}

test wiring-unknown-width {a width without a row in the writer's table fails} {
    catch {writer::wiring::check cell {A 1 B 2} centroid 0.70 3.5 3.5 1 0}
} 1

test wiring-share-limit {the writer passes a segment holding exactly the spread and refuses 10 nm less} {
    list [catch {writer::wiring::check cell {A 1 B 2} centroid 5.73 8.85 8.85 1 0}] \
        [catch {writer::wiring::check cell {A 1 B 2} centroid 5.73 8.84 8.84 1 0}]
} {0 1}

test refuse-res-cell-name {a cell name that starts with a digit fails} {
    refused_resistor cells_bad_res_cell_name 1to2_res
} {1 {primitives: 1to2_res: bad cell name '1to2_res'} 0}

test written-resistors-shortest {the shortest length at every width, a length on the grid and a name key that repeats the cell's name are written} {
    list [write_schematics cells_res_shortest.txt] \
        [lmap width {0p35 0p69 1p41 2p85 5p73} {lindex [schematic_of case_short_w$width] 1}] \
        [lindex [schematic_of case_res_on_grid] 1] [lindex [schematic_of case_res_named] 0]
} [list 0 \
    {{XRA1 A1 A2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.51} {XRA1 A1 A2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=0.51} {XRA1 A1 A2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=0.51} {XRA1 A1 A2 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51} {XRA1 A1 A2 VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.51}} \
    {XRA1 A1 A2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.91} {.subckt case_res_named A1 A2 VSS}]

test written-capacitors {each group is one device of its unit count, and the dummy ring has both plates on BOT} {
    write_schematics cells_passives.txt
    list [schematic_of case_cap] [schematic_of case_hold]
} [list \
    {{.subckt case_cap A B BOT VSS} {XCA A BOT sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1} {XCB B BOT sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=3} {XCD BOT BOT sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=12} {.ends case_cap}} \
    {{.subckt case_hold A B BOT VSS} {XCA A BOT sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=4} {XCB B BOT sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=4} {.ends case_hold}}]

foreach {list_name about} {
    cells_bad_res_width {a resistor width that is no kit width}
    cells_bad_res_length {a resistor 15 nm under the shortest length}
    cells_bad_res_dummies {no dummies}
    cells_bad_res_units {a resistor of no units}
    cells_bad_cap_rows {five rows of capacitors}
    cells_bad_cap_width {a unit 10 nm over the largest}
    cells_bad_cap_groups {a pattern of one group}
    cells_bad_cap_shape {a pattern of the right size with rows of unequal length}
    cells_bad_cap_dummies {a dummy setting other than 0 or 1}
} {
    test $list_name "$about fails" [list write_schematics $list_name.txt] 1
}

test written-capacitors-ring {an array without its tap ring has no VSS port, and ring 1 keeps it} {
    list [write_schematics cells_cap_ring.txt] [schematic_of case_ringless] [lindex [schematic_of case_ringed] 0]
} [list 0 \
    {{.subckt case_ringless A B BOT} {XCA A BOT sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=4} {XCB B BOT sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=4} {.ends case_ringless}} \
    {.subckt case_ringed A B BOT VSS}]

# First line of the writer's refusal
proc refusal {list_name} {
    global root work
    set failed [catch {
        exec tclsh [file join $root schematic primitives.tcl] \
            [file join $root tests cases $list_name] $work 2>@1
    } output]
    return [list $failed [lindex [split $output \n] 0]]
}

foreach {list_name message} {
    cells_bad_cap_ring_two {case_cap_ring_two: ring must be 0 or 1, got '2'}
    cells_bad_cap_ring_below {case_cap_ring_below: ring must be 0 or 1, got '-1'}
    cells_bad_cap_ring_word {case_cap_ring_word: ring must be 0 or 1, got 'none'}
    cells_bad_cap_ring_empty {case_cap_ring_empty: ring must be 0 or 1, got ''}
    cells_bad_cap_ring_dummies {case_cap_ring_dummies: an array without its tap ring has no dummies, got dummies 1}
} {
    test $list_name "the writer refuses $list_name, naming the cell and the value" \
        [list refusal $list_name.txt] [list 1 "primitives: $message"]
}

# BALANCE

foreach {list_name cell message} {
    cells_bad_cap_unbalanced case_cap_unbalanced
        {pattern 'BBBA BBBB BBBB ABBB' cannot be balanced at w 20 l 20 with dummies 1, routing per unit A 8.70 fF against B 7.25 fF, 0.178 % of the unit against the limit of 0.05 %}
    cells_bad_cap_unbalanced_bare case_cap_unbalanced_bare
        {pattern 'BBBA BBBB BBBB BBBA' cannot be balanced at w 11 l 11 with dummies 0, routing per unit A 2.17 fF against B 0.97 fF, 0.484 % of the unit against the limit of 0.25 %}
} {
    test $list_name "the writer refuses a pattern that the layout cannot balance, naming the cell, and writes no netlist" \
        -body [list apply {{list_name cell} {
            global work
            list {*}[refusal $list_name.txt] [file exists [file join $work $cell.spice]]
        }} $list_name $cell] -result [list 1 "primitives: $cell: $message" 0]
}

namespace eval writer {
    source [file join $::root schematic balance.tcl]
}

test balance-grid {positions go to the nearest 5 nm} {
    list [writer::balance::grid 1.0024] [writer::balance::grid 1.0026] [writer::balance::grid -0.0026]
} {1.000 1.005 -0.005}

test balance-closer {the place nearer the spine is the lesser on the left and the greater on the right, in either order} {
    list [writer::balance::closer 1 2.0 3.0] [writer::balance::closer 1 3.0 2.0] \
        [writer::balance::closer -1 2.0 3.0] [writer::balance::closer -1 3.0 2.0]
} {2.0 2.0 3.0 3.0}

test balance-shared {the length two spans share, none where they are apart} {
    list [writer::balance::shared 0 5 3 9] [writer::balance::shared 3 9 0 5] [writer::balance::shared 0 1 2 3]
} {2 2 0.0}

test balance-better {the second way round is kept only where it is better by more than 0.005 fF, in either order} {
    list [dict get [writer::balance::better {residual 0.03} {residual 0.02}] residual] \
        [dict get [writer::balance::better {residual 0.02} {residual 0.03}] residual] \
        [dict get [writer::balance::better {residual 0.03} {residual 0.026}] residual]
} {0.02 0.02 0.03}

# The card's unit at 20 x 20 um is 812.045 fF: the limits come to 0.406 fF
# with dummies and 2.030 fF without.
test balance-limit {a residual just under the limit's share of the unit passes and one just over it is refused, with dummies and without} {
    list [catch {writer::balance::judge cell {AB BA} 20 20 1 {residual 0.4056 per_unit {A 1.0 B 1.0}}}] \
        [catch {writer::balance::judge cell {AB BA} 20 20 1 {residual 0.4064 per_unit {A 1.0 B 1.41}}} message] \
        $message \
        [catch {writer::balance::judge cell {AB BA} 20 20 0 {residual 2.0280 per_unit {A 1.0 B 1.0}}}] \
        [catch {writer::balance::judge cell {AB BA} 20 20 0 {residual 2.0322 per_unit {A 1.0 B 1.0}}}] \
        [catch {writer::balance::judge cell {AB BA} 4.5 30 1 {residual 0.1400 per_unit {A 1.0 B 1.0}}}] \
        [catch {writer::balance::judge cell {AB BA} 30 4.5 1 {residual 0.1404 per_unit {A 1.0 B 1.0}}}]
} {0 1 {cell: pattern 'AB BA' cannot be balanced at w 20 l 20 with dummies 1, routing per unit A 1.00 fF against B 1.41 fF, 0.050 % of the unit against the limit of 0.05 %} 0 1 0 1}

test balance-garbled {a plan without a number for its residual fails} {
    list [catch {writer::balance::judge cell {AB BA} 20 20 1 {residual many per_unit {A 1.0 B 1.0}}} message] $message \
        [catch {writer::balance::judge cell {AB BA} 20 20 1 {per_unit {A 1.0 B 1.0}}}] \
        [catch {writer::balance::judge cell {AB BA} wide 20 1 {residual 0.1 per_unit {A 1.0 B 1.0}}}] \
        [catch {writer::balance::judge cell {AB BA} 20 20 2 {residual 0.1 per_unit {A 1.0 B 1.0}}}]
} {1 {cell: routing plan residual must be a number, got 'many'} 1 1 1}

test balance-empty {a pattern without rows cannot be planned} {
    catch {writer::balance::check cell {} {A B} 20 20 1}
} 1

test balance-balanced {the front end's hold pattern balances} {
    writer::balance::check cell {ABAB BABA} {A B} 27 27 0
} {}

# Each line of the capacitor case list given to the writer on its own
proc cap_limit {cell} {
    global root work
    set handle [open [file join $root tests cases cells_cap_limits.txt]]
    set lines [split [read $handle] \n]
    close $handle
    set found [lsearch -all -inline -regexp $lines "^$cell\\s"]
    if {[llength $found] != 1} {
        return "no single line for $cell"
    }
    set list_path [file join $work cap_limit.txt]
    set handle [open $list_path w]
    puts $handle [lindex $found 0]
    close $handle
    set failed [catch {
        exec tclsh [file join $root schematic primitives.tcl] $list_path $work 2>@1
    } output]
    if {!$failed} {
        return [list 0 [schematic_of $cell]]
    }
    return [list 1 [lindex [split $output \n] 0]]
}

foreach {cell message} {
    past_rows_1 {rows must be an integer from 2 to 4, got '1'}
    past_rows_5 {rows must be an integer from 2 to 4, got '5'}
    past_columns_1 {columns must be an integer from 2 to 4, got '1'}
    past_columns_5 {columns must be an integer from 2 to 4, got '5'}
    past_rows_word {rows must be an integer from 2 to 4, got 'two'}
    past_w_30 {w must be a number from 2 to 30 um, got '30.01'}
    past_l_30 {l must be a number from 2 to 30 um, got '30.01'}
    past_w_kit {w must be a number from 2 to 30 um, got '1.99'}
    past_w_smallest {w must be at least 4.5 um with dummies 1, got '4.49'}
    past_l_smallest {l must be at least 4.5 um with dummies 1, got '4.49'}
    past_w_smallest_bare {w must be at least 11 um with dummies 0, got '10.99'}
    past_l_smallest_ringless {l must be at least 11 um with dummies 0, got '10.99'}
    past_w_between {w must be at least 11 um with dummies 0, got '4.5'}
    past_w_grid {w must lie on the 0.01 um grid, got '20.005'}
    past_l_grid {l must lie on the 0.01 um grid, got '19.995'}
    past_w_word {w must be a number from 2 to 30 um, got 'wide'}
    past_l_empty {l must be a number from 2 to 30 um, got ''}
    past_pattern_rows_1 {pattern must have 2 rows, got 1 in 'AB'}
    past_pattern_rows_3 {pattern must have 2 rows, got 3 in 'AB BA AB'}
    past_pattern_row_1 {pattern row 'B' must be 2 capital letters}
    past_pattern_row_3 {pattern row 'ABA' must be 2 capital letters}
    past_pattern_one {pattern must use exactly two letters, got 'A'}
    past_pattern_three {pattern must use exactly two letters, got 'ABC'}
    past_pattern_lowercase {pattern row 'ab' must be 2 capital letters}
    past_dummies_2 {dummies must be 0 or 1, got '2'}
    past_dummies_below {dummies must be 0 or 1, got '-1'}
    past_ring_2 {ring must be 0 or 1, got '2'}
    past_ring_below {ring must be 0 or 1, got '-1'}
    past_ring_dummies {an array without its tap ring has no dummies, got dummies 1}
    9past_name {bad cell name '9past_name'}
    past_key {unknown parameter 'ratio' (known: rows columns w l pattern dummies ring name)}
    past_missing_rows {parameter rows is required}
    past_missing_columns {parameter columns is required}
    past_missing_w {parameter w is required}
    past_missing_l {parameter l is required}
    past_missing_pattern {parameter pattern is required}
    past_balance {pattern 'BBBA BBBB BBBB ABBB' cannot be balanced at w 20 l 20 with dummies 1, routing per unit A 8.70 fF against B 7.25 fF, 0.178 % of the unit against the limit of 0.05 %}
    past_balance_bare {pattern 'BBBA BBBB BBBB BBBA' cannot be balanced at w 11 l 11 with dummies 0, routing per unit A 2.17 fF against B 0.97 fF, 0.484 % of the unit against the limit of 0.25 %}
} {
    test cap-$cell "the writer refuses $cell, naming the cell and the value" \
        [list cap_limit $cell] [list 1 "primitives: $cell: $message"]
}

test cap-limits {arrays at each limit are written, sizes as the generator draws them} {
    list [cap_limit limit_grid] [cap_limit limit_smallest] [cap_limit limit_smallest_ringless] \
        [lindex [cap_limit limit_rows_4] 0] [lindex [cap_limit limit_side_30] 0] \
        [lindex [cap_limit limit_rows_2] 0] [lindex [cap_limit limit_smallest_narrow] 0] \
        [lindex [cap_limit limit_smallest_bare] 0]
} [list \
    {0 {{.subckt limit_grid A B BOT VSS} {XCA A BOT sky130_fd_pr__cap_mim_m3_1 w=20.01 l=19.99 m=2} {XCB B BOT sky130_fd_pr__cap_mim_m3_1 w=20.01 l=19.99 m=2} {XCD BOT BOT sky130_fd_pr__cap_mim_m3_1 w=20.01 l=19.99 m=12} {.ends limit_grid}}} \
    {0 {{.subckt limit_smallest A B BOT VSS} {XCA A BOT sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=2} {XCB B BOT sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=4} {XCD BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=14} {.ends limit_smallest}}} \
    {0 {{.subckt limit_smallest_ringless A B BOT} {XCA A BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=2} {XCB B BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=2} {.ends limit_smallest_ringless}}} \
    0 0 0 0 0]

test bad-generator {an unknown generator fails and runs nothing} {
    list [write_schematics cells_bad_generator.txt] [file exists [file join $work case_exit.spice]]
} {1 0}

test garbled {a line with a key and no value fails} {
    write_schematics cells_garbled.txt
} 1

foreach {list_name cell message} {
    cells_bad_no_generator.txt case_nameless {case_nameless: names no generator}
    cells_bad_renamed.txt case_renamed {case_renamed: a name key must repeat the cell's own name, got 'other_name'}
} {
    test refuse-[file rootname $list_name] "$cell is refused, naming the cell" {
        global root work
        set failed [catch {
            exec tclsh [file join $root schematic primitives.tcl] [file join $root tests cases $list_name] $work 2>@1
        } output]
        list $failed [string match "*$message*" $output] [file exists [file join $work $cell.spice]]
    } {1 1 0}
}

test missing {a missing list fails} {
    write_schematics no_such_list.txt
} 1

# MOS CELLS

test written-mos-device {a device of two fingers is one card of m = 2 and two dummies a side} {
    write_schematics cells_mos_schematic.txt
    schematic_of case_mos_device
} {{.subckt case_mos_device DRAIN GATE SOURCE BODY} {XM DRAIN GATE SOURCE BODY sky130_fd_pr__nfet_01v8 w=1.00 l=0.50 m=2} {XMD BODY BODY BODY BODY sky130_fd_pr__nfet_01v8 w=1.00 l=0.50 m=4} {.ends case_mos_device}}

test written-mos-simple-mirror {a 1:3 simple mirror doubles both sides} {
    write_schematics cells_mos_schematic.txt
    schematic_of case_mos_simple
} {{.subckt case_mos_simple IN OUT SOURCE BODY} {XMIN IN IN SOURCE BODY sky130_fd_pr__nfet_01v8 w=10.00 l=1.00 m=4} {XMOUT OUT IN SOURCE BODY sky130_fd_pr__nfet_01v8 w=10.00 l=1.00 m=12} {XMD BODY BODY BODY BODY sky130_fd_pr__nfet_01v8 w=10.00 l=1.00 m=2} {.ends case_mos_simple}}

test written-mos-cascode-mirror {a 1:4 cascode mirror stacks each side and has dummies on both rows} {
    write_schematics cells_mos_schematic.txt
    schematic_of case_mos_cascode
} {{.subckt case_mos_cascode IN OUT VB SOURCE BODY} {XMIN INNER_IN IN SOURCE BODY sky130_fd_pr__pfet_01v8 w=10.00 l=1.00 m=2} {XMOUT INNER_OUT IN SOURCE BODY sky130_fd_pr__pfet_01v8 w=10.00 l=1.00 m=8} {XMCIN IN VB INNER_IN BODY sky130_fd_pr__pfet_01v8 w=10.00 l=1.00 m=2} {XMCOUT OUT VB INNER_OUT BODY sky130_fd_pr__pfet_01v8 w=10.00 l=1.00 m=8} {XMD BODY BODY BODY BODY sky130_fd_pr__pfet_01v8 w=10.00 l=1.00 m=4} {.ends case_mos_cascode}}

test written-mos-abba-pair {an ABBA pair has two units a side and one row of dummies} {
    write_schematics cells_mos_schematic.txt
    schematic_of case_mos_abba
} {{.subckt case_mos_abba G1 G2 D1 D2 SOURCE BODY} {XM1 D1 G1 SOURCE BODY sky130_fd_pr__nfet_01v8 w=10.00 l=4.00 m=4} {XM2 D2 G2 SOURCE BODY sky130_fd_pr__nfet_01v8 w=10.00 l=4.00 m=4} {XMD BODY BODY BODY BODY sky130_fd_pr__nfet_01v8 w=10.00 l=4.00 m=2} {.ends case_mos_abba}}

test written-mos-cross-quad-pair {a cross-quad pair has two units a side and two rows of dummies} {
    write_schematics cells_mos_schematic.txt
    schematic_of case_mos_cross_quad
} {{.subckt case_mos_cross_quad G1 G2 D1 D2 SOURCE BODY} {XM1 D1 G1 SOURCE BODY sky130_fd_pr__pfet_01v8 w=10.00 l=1.00 m=4} {XM2 D2 G2 SOURCE BODY sky130_fd_pr__pfet_01v8 w=10.00 l=1.00 m=4} {XMD BODY BODY BODY BODY sky130_fd_pr__pfet_01v8 w=10.00 l=1.00 m=4} {.ends case_mos_cross_quad}}

test written-mos-limits {cells just inside every limit are written} {
    list [write_schematics cells_mos_limits.txt] [schematic_of case_mos_minimum] \
        [schematic_of case_mos_two_fingers] [schematic_of case_mos_on_grid] \
        [schematic_of case_mos_ratio_one] [schematic_of case_mos_ratio_four]
} [list 0 \
    {{.subckt case_mos_minimum DRAIN GATE SOURCE BODY} {XM DRAIN GATE SOURCE BODY sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1} {XMD BODY BODY BODY BODY sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2} {.ends case_mos_minimum}} \
    {{.subckt case_mos_two_fingers G1 G2 D1 D2 SOURCE BODY} {XM1 D1 G1 SOURCE BODY sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 m=4} {XM2 D2 G2 SOURCE BODY sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 m=4} {XMD BODY BODY BODY BODY sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 m=2} {.ends case_mos_two_fingers}} \
    {{.subckt case_mos_on_grid DRAIN GATE SOURCE BODY} {XM DRAIN GATE SOURCE BODY sky130_fd_pr__nfet_01v8 w=0.43 l=1.01 m=1} {XMD BODY BODY BODY BODY sky130_fd_pr__nfet_01v8 w=0.43 l=1.01 m=2} {.ends case_mos_on_grid}} \
    {{.subckt case_mos_ratio_one IN OUT SOURCE BODY} {XMIN IN IN SOURCE BODY sky130_fd_pr__nfet_01v8 w=2.00 l=0.50 m=2} {XMOUT OUT IN SOURCE BODY sky130_fd_pr__nfet_01v8 w=2.00 l=0.50 m=2} {XMD BODY BODY BODY BODY sky130_fd_pr__nfet_01v8 w=2.00 l=0.50 m=2} {.ends case_mos_ratio_one}} \
    {{.subckt case_mos_ratio_four IN OUT VB SOURCE BODY} {XMIN INNER_IN IN SOURCE BODY sky130_fd_pr__pfet_01v8 w=2.00 l=0.50 m=1} {XMOUT INNER_OUT IN SOURCE BODY sky130_fd_pr__pfet_01v8 w=2.00 l=0.50 m=4} {XMCIN IN VB INNER_IN BODY sky130_fd_pr__pfet_01v8 w=2.00 l=0.50 m=1} {XMCOUT OUT VB INNER_OUT BODY sky130_fd_pr__pfet_01v8 w=2.00 l=0.50 m=4} {XMD BODY BODY BODY BODY sky130_fd_pr__pfet_01v8 w=2.00 l=0.50 m=4} {.ends case_mos_ratio_four}}]

test written-mos-upper-limits {cells at the widest finger, the most fingers and dummies, and sizes with leading zeros are written} {
    list [write_schematics cells_mos_limits.txt] [schematic_of case_mos_widest] \
        [schematic_of case_mos_most] [schematic_of case_mos_leading_zero]
} [list 0 \
    {{.subckt case_mos_widest DRAIN GATE SOURCE BODY} {XM DRAIN GATE SOURCE BODY sky130_fd_pr__nfet_01v8 w=20.00 l=100.00 m=1} {XMD BODY BODY BODY BODY sky130_fd_pr__nfet_01v8 w=20.00 l=100.00 m=2} {.ends case_mos_widest}} \
    {{.subckt case_mos_most DRAIN GATE SOURCE BODY} {XM DRAIN GATE SOURCE BODY sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 m=16} {XMD BODY BODY BODY BODY sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 m=8} {.ends case_mos_most}} \
    {{.subckt case_mos_leading_zero DRAIN GATE SOURCE BODY} {XM DRAIN GATE SOURCE BODY sky130_fd_pr__nfet_01v8 w=10.00 l=2.50 m=1} {XMD BODY BODY BODY BODY sky130_fd_pr__nfet_01v8 w=10.00 l=2.50 m=2} {.ends case_mos_leading_zero}}]

test written-mos-block {the front end's PMOS block has OUT2 bare and its cascodes' inner nets as ports} {
    list [write_schematics cells_mos_units.txt] [schematic_of case_mos_block]
} [list 0 \
    {{.subckt case_mos_block IN OUT OUT2 VB INNER_IN INNER_OUT SOURCE BODY} {XMIN INNER_IN IN SOURCE BODY sky130_fd_pr__pfet_01v8 w=20.00 l=1.00 m=24} {XMOUT INNER_OUT IN SOURCE BODY sky130_fd_pr__pfet_01v8 w=20.00 l=1.00 m=24} {XMOUT2 OUT2 IN SOURCE BODY sky130_fd_pr__pfet_01v8 w=20.00 l=1.00 m=6} {XMCIN IN VB INNER_IN BODY sky130_fd_pr__pfet_01v8 w=20.00 l=1.00 m=10} {XMCOUT OUT VB INNER_OUT BODY sky130_fd_pr__pfet_01v8 w=20.00 l=1.00 m=10} {XMD BODY BODY BODY BODY sky130_fd_pr__pfet_01v8 w=20.00 l=1.00 m=4} {.ends case_mos_block}}]

test written-mos-block-limits {a simple block with one odd output and a cascode block at the largest counts are written} {
    list [write_schematics cells_mos_units.txt] [schematic_of case_mos_block_simple] [schematic_of case_mos_block_most]
} [list 0 \
    {{.subckt case_mos_block_simple IN OUT OUT2 SOURCE BODY} {XMIN IN IN SOURCE BODY sky130_fd_pr__nfet_01v8 w=2.00 l=0.50 m=2} {XMOUT OUT IN SOURCE BODY sky130_fd_pr__nfet_01v8 w=2.00 l=0.50 m=4} {XMOUT2 OUT2 IN SOURCE BODY sky130_fd_pr__nfet_01v8 w=2.00 l=0.50 m=1} {XMD BODY BODY BODY BODY sky130_fd_pr__nfet_01v8 w=2.00 l=0.50 m=2} {.ends case_mos_block_simple}} \
    {{.subckt case_mos_block_most IN OUT VB INNER_IN INNER_OUT SOURCE BODY} {XMIN INNER_IN IN SOURCE BODY sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 m=48} {XMOUT INNER_OUT IN SOURCE BODY sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 m=48} {XMCIN IN VB INNER_IN BODY sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 m=48} {XMCOUT OUT VB INNER_OUT BODY sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 m=48} {XMD BODY BODY BODY BODY sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 m=4} {.ends case_mos_block_most}}]

test written-mos-split-pair {a split-source pair has S1 and S2 in place of SOURCE} {
    list [write_schematics cells_mos_units.txt] [schematic_of case_mos_split]
} [list 0 \
    {{.subckt case_mos_split G1 G2 D1 D2 S1 S2 BODY} {XM1 D1 G1 S1 BODY sky130_fd_pr__nfet_01v8 w=10.00 l=4.00 m=4} {XM2 D2 G2 S2 BODY sky130_fd_pr__nfet_01v8 w=10.00 l=4.00 m=4} {XMD BODY BODY BODY BODY sky130_fd_pr__nfet_01v8 w=10.00 l=4.00 m=2} {.ends case_mos_split}}]

# Returns the exit status, the first line printed and whether the cell's
# netlist was written.
proc refused_schematic {list_name cell} {
    global root work
    set failed [catch {
        exec tclsh [file join $root schematic primitives.tcl] \
            [file join $root tests cases $list_name] $work 2>@1
    } output]
    return [list $failed [lindex [split $output \n] 0] [file exists [file join $work $cell.spice]]]
}

set mos_refusal_lists {}
foreach {label about cell message} {
    polarity {polarity nmos} case_mos_polarity
        {polarity must be n or p, got 'nmos'}
    fingers-zero {no fingers} case_mos_fingers
        {fingers must be from 1 to 16, got '0'}
    width-short {a finger 0.01 um under the kit minimum width} case_mos_width
        {a finger must be 0.42 to 20 um wide, got w 0.41 over 1 fingers}
    finger-width-short {two fingers of 0.415 um} case_mos_finger_width
        {a finger must be 0.42 to 20 um wide, got w 0.83 over 2 fingers}
    finger-width-wide {one finger 0.01 um over the widest} case_mos_finger_wide
        {a finger must be 0.42 to 20 um wide, got w 20.01 over 1 fingers}
    length-short {a length 0.01 um under the kit minimum} case_mos_length
        {l must be at least 0.15 um, got 0.14}
    fingers-length-short {two fingers 0.01 um shorter than the staggered-contact limit} case_mos_fingers_short
        {fingers need l of at least 0.26 um, got 0.25}
    width-grid {a width 5 nm off the grid} case_mos_width_grid
        {finger width and length must be whole hundredths of a micron, got w 0.425 over 1 fingers and l 0.5}
    length-grid {a length 5 nm off the grid} case_mos_length_grid
        {finger width and length must be whole hundredths of a micron, got w 2 over 1 fingers and l 1.005}
    width-word {a width given as a word} case_mos_width_word
        {w must be a decimal length up to 100 um, got 'Inf'}
    width-point {a width with no digit before its point} case_mos_width_point
        {w must be a decimal length up to 100 um, got '.5'}
    width-large {a width 0.01 um over the largest} case_mos_width_large
        {w must be a decimal length up to 100 um, got '100.01'}
    length-large {a length 0.01 um over the largest} case_mos_length_large
        {l must be a decimal length up to 100 um, got '100.01'}
    length-signed {a length with a sign} case_mos_length_signed
        {l must be a decimal length up to 100 um, got '+1'}
    fingers-many {seventeen fingers} case_mos_fingers_many
        {fingers must be from 1 to 16, got '17'}
    fingers-hex {fingers written in hexadecimal} case_mos_fingers_hex
        {fingers must be from 1 to 16, got '0x2'}
    ratio-zero {a mirror ratio of 0} case_mos_ratio_zero
        {ratio must be 1 to 4, got '0'}
    ratio-five {a mirror ratio of 5} case_mos_ratio_five
        {ratio must be 1 to 4, got '5'}
    ratio-fraction {a mirror ratio of 2.5} case_mos_ratio_fraction
        {ratio must be 1 to 4, got '2.5'}
    type {an unknown mirror type} case_mos_type
        {type must be simple or cascode, got 'wilson'}
    pattern {an unknown pair pattern} case_mos_pattern
        {pattern must be abba or cross_quad, got 'abab'}
    dummies-zero {no dummies} case_mos_dummies
        {dummies must be from 1 to 4 at each end, got '0'}
    dummies-many {five dummies at each end} case_mos_dummies_many
        {dummies must be from 1 to 4 at each end, got '5'}
    units-count {one unit count} case_mos_units_count
        {units must hold 2 or 3 counts, got '4'}
    units-many {four unit counts} case_mos_units_many
        {units must hold 2 or 3 counts, got '2 2 2 2'}
    units-word {a unit count given as a word} case_mos_units_word
        {a unit count must be 1 to 48, got 'four'}
    units-zero {an output of no units} case_mos_units_zero
        {a unit count must be 1 to 48, got '0'}
    units-large {a device one unit over the largest} case_mos_units_large
        {a unit count must be 1 to 48, got '49'}
    units-odd {two odd unit counts} case_mos_units_odd
        {at most one odd unit count a row, got IN, OUT}
    units-ratio {a ratio and unit counts together} case_mos_units_ratio
        {a mirror takes either ratio or units, got both}
    cascode-missing {a cascode mirror by units without cascode counts} case_mos_cascode_missing
        {cascode_units are missing}
    cascode-simple {cascode counts on a simple mirror} case_mos_cascode_simple
        {a simple mirror has no cascode_units, got '2 2'}
    cascode-count {fewer cascode counts than devices} case_mos_cascode_count
        {cascode_units must hold 3 counts, got '2 2'}
    cascode-large {a cascode one unit over the largest} case_mos_cascode_large
        {a cascode unit count must be 0 to 48, got '49'}
    cascode-negative {a negative cascode count} case_mos_cascode_negative
        {a cascode unit count must be 0 to 48, got '-1'}
    cascode-input {an input without a cascode} case_mos_cascode_input
        {IN needs a cascode, got cascode_units '0 2'}
    cascode-odd {two odd cascode counts} case_mos_cascode_odd
        {at most one odd unit count a row, got IN, OUT}
    cascode-ratio {cascode counts with a ratio} case_mos_cascode_ratio
        {cascode_units needs units, not ratio, got cascode_units '2 2'}
    source {an unknown pair source} case_mos_source
        {source must be shared or split, got 'both'}
    key-device {a mirror's ratio on a device} case_mos_key_device
        {unknown parameter 'ratio' for a device (known: polarity w l fingers dummies name)}
    key-mirror {a pair's pattern on a mirror} case_mos_key_mirror
        {unknown parameter 'pattern' for a mirror (known: type polarity ratio units cascode_units w l fingers dummies name)}
    key-pair {a mirror's ratio on a pair} case_mos_key_pair
        {unknown parameter 'ratio' for a pair (known: polarity pattern source w l fingers dummies name)}
    missing-device-polarity {a device without polarity} case_mos_missing_device_polarity
        {parameter polarity is required for a device}
    missing-device-w {a device without w} case_mos_missing_device_w
        {parameter w is required for a device}
    missing-device-l {a device without l} case_mos_missing_device_l
        {parameter l is required for a device}
    missing-mirror-type {a mirror without type} case_mos_missing_mirror_type
        {parameter type is required for a mirror}
    missing-mirror-polarity {a mirror without polarity} case_mos_missing_mirror_polarity
        {parameter polarity is required for a mirror}
    missing-mirror-w {a mirror without w} case_mos_missing_mirror_w
        {parameter w is required for a mirror}
    missing-mirror-l {a mirror without l} case_mos_missing_mirror_l
        {parameter l is required for a mirror}
    missing-mirror-ratio {a mirror with neither ratio nor units} case_mos_missing_mirror_ratio
        {a mirror takes either ratio or units, got neither}
    missing-pair-polarity {a pair without polarity} case_mos_missing_pair_polarity
        {parameter polarity is required for a pair}
    missing-pair-pattern {a pair without pattern} case_mos_missing_pair_pattern
        {parameter pattern is required for a pair}
    missing-pair-w {a pair without w} case_mos_missing_pair_w
        {parameter w is required for a pair}
    missing-pair-l {a pair without l} case_mos_missing_pair_l
        {parameter l is required for a pair}
} {
    test refuse-mos-$label "$about fails and writes no netlist" \
        [list refused_schematic [string map {case_mos_ cells_mos_bad_} $cell].txt $cell] \
        [list 1 "primitives: $cell: $message" 0]
    lappend mos_refusal_lists [string map {case_mos_ cells_mos_bad_} $cell].txt
}

test refuse-mos-name {a cell name that starts with a digit fails and writes no netlist} {
    refused_schematic cells_mos_bad_name.txt 1to4_mirror
} {1 {primitives: 1to4_mirror: a cell name must be a letter followed by letters, digits or underscores, got '1to4_mirror'} 0}
lappend mos_refusal_lists cells_mos_bad_name.txt

# tests/mos.test draws every cell of these lists with the generators and
# expects the same refusals.
test refuse-mos-every-list {every MOS refusal list under tests/cases has its case here} {
    set found [lmap path [glob -directory [file join $root tests cases] cells_mos_bad_*.txt] {file tail $path}]
    list [llength $found] [expr {[lsort $found] eq [lsort -unique $mos_refusal_lists]}]
} [list [llength [lsort -unique $mos_refusal_lists]] 1]

test written-mos-smallest {cells at the smallest finger are written with their dummies} {
    list [write_schematics cells_mos_smallest.txt] [schematic_of case_mos_smallest_n] \
        [schematic_of case_mos_smallest_p] [schematic_of case_mos_smallest_mirror] \
        [schematic_of case_mos_smallest_cascode] [schematic_of case_mos_smallest_pair]
} [list 0 \
    {{.subckt case_mos_smallest_n DRAIN GATE SOURCE BODY} {XM DRAIN GATE SOURCE BODY sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1} {XMD BODY BODY BODY BODY sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2} {.ends case_mos_smallest_n}} \
    {{.subckt case_mos_smallest_p DRAIN GATE SOURCE BODY} {XM DRAIN GATE SOURCE BODY sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1} {XMD BODY BODY BODY BODY sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2} {.ends case_mos_smallest_p}} \
    {{.subckt case_mos_smallest_mirror IN OUT SOURCE BODY} {XMIN IN IN SOURCE BODY sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2} {XMOUT OUT IN SOURCE BODY sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2} {XMD BODY BODY BODY BODY sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2} {.ends case_mos_smallest_mirror}} \
    {{.subckt case_mos_smallest_cascode IN OUT VB SOURCE BODY} {XMIN INNER_IN IN SOURCE BODY sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2} {XMOUT INNER_OUT IN SOURCE BODY sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2} {XMCIN IN VB INNER_IN BODY sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2} {XMCOUT OUT VB INNER_OUT BODY sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2} {XMD BODY BODY BODY BODY sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4} {.ends case_mos_smallest_cascode}} \
    {{.subckt case_mos_smallest_pair G1 G2 D1 D2 SOURCE BODY} {XM1 D1 G1 SOURCE BODY sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2} {XM2 D2 G2 SOURCE BODY sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2} {XMD BODY BODY BODY BODY sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2} {.ends case_mos_smallest_pair}}]

test written-mos-forms {sizes that end in a point are read as decimals, and a name key that repeats the cell's own name is accepted} {
    list [write_schematics cells_mos_forms.txt] [schematic_of case_mos_points] \
        [lindex [schematic_of case_mos_named] 0] [file exists [file join $work other_name.spice]]
} [list 0 \
    {{.subckt case_mos_points DRAIN GATE SOURCE BODY} {XM DRAIN GATE SOURCE BODY sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 m=1} {XMD BODY BODY BODY BODY sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 m=2} {.ends case_mos_points}} \
    {.subckt case_mos_named G1 G2 D1 D2 SOURCE BODY} 0]

set failed $::tcltest::numTests(Failed)
cleanupTests
quit [expr {$failed > 0}] -noprompt
