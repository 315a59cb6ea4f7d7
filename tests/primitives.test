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

test written-capacitors {each group is one device of its unit count, and the dummy ring has both plates on BOT} {
    write_schematics cells_passives.txt
    list [schematic_of case_cap] [schematic_of case_hold]
} [list \
    {{.subckt case_cap A B BOT VSS} {XCA A BOT sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1} {XCB B BOT sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=3} {XCD BOT BOT sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=12} {.ends case_cap}} \
    {{.subckt case_hold A B BOT VSS} {XCA A BOT sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=4} {XCB B BOT sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=4} {.ends case_hold}}]

foreach {list_name about} {
    cells_bad_res_width {a resistor width that is no kit width}
    cells_bad_res_length {a resistor 5 nm under the minimum length}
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

test bad-generator {an unknown generator fails and runs nothing} {
    list [write_schematics cells_bad_generator.txt] [file exists [file join $work case_exit.spice]]
} {1 0}

test garbled {a line with a key and no value fails} {
    write_schematics cells_garbled.txt
} 1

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
        {w and l must be decimal lengths up to 100 um, got w 'Inf' and l '1'}
    fingers-many {seventeen fingers} case_mos_fingers_many
        {fingers must be from 1 to 16, got '17'}
    fingers-hex {fingers written in hexadecimal} case_mos_fingers_hex
        {fingers must be from 1 to 16, got '0x2'}
    ratio-zero {a mirror ratio of 0} case_mos_ratio_zero
        {ratio must be 1 to 4, got '0'}
    ratio-five {a mirror ratio of 5} case_mos_ratio_five
        {ratio must be 1 to 4, got '5'}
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
    units-zero {an output of no units} case_mos_units_zero
        {a unit count must be 1 to 48, got '0'}
    units-large {a device one unit over the largest} case_mos_units_large
        {a unit count must be 1 to 48, got '49'}
    units-odd {two odd unit counts} case_mos_units_odd
        {at most one odd unit count a row, got IN, OUT}
    units-ratio {a ratio and unit counts together} case_mos_units_ratio
        {a mirror takes either ratio or units}
    cascode-missing {a cascode mirror by units without cascode counts} case_mos_cascode_missing
        {cascode_units are missing}
    cascode-simple {cascode counts on a simple mirror} case_mos_cascode_simple
        {a simple mirror has no cascode_units, got '2 2'}
    cascode-count {fewer cascode counts than devices} case_mos_cascode_count
        {cascode_units must hold 3 counts, got '2 2'}
    cascode-large {a cascode one unit over the largest} case_mos_cascode_large
        {a cascode unit count must be 0 to 48, got '49'}
    cascode-input {an input without a cascode} case_mos_cascode_input
        {IN needs a cascode, got cascode_units '0 2'}
    cascode-odd {two odd cascode counts} case_mos_cascode_odd
        {at most one odd unit count a row, got IN, OUT}
    cascode-ratio {cascode counts with a ratio} case_mos_cascode_ratio
        {cascode_units needs units, not ratio}
    source {an unknown pair source} case_mos_source
        {source must be shared or split, got 'both'}
} {
    test refuse-mos-$label "$about fails and writes no netlist" \
        [list refused_schematic [string map {case_mos_ cells_mos_bad_} $cell].txt $cell] \
        [list 1 "primitives: $cell: $message" 0]
}

set failed $::tcltest::numTests(Failed)
cleanupTests
quit [expr {$failed > 0}] -noprompt
