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
    {{.subckt case_res A1 A2 B1 B2 VSS} {XRA1 A1 A2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.9} {XRB1 B1 B_2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.9} {XRB2 B_2 B2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.9} {XRD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.9} {XRD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.9} {.ends case_res}} \
    {{.subckt case_ptat A1 A2 VSS} {XRA1 A1 A_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRA2 A_2 A_3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRA3 A_3 A2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRD3 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {XRD4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5} {.ends case_ptat}}]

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

test bad-generator {an unknown generator fails and runs nothing} {
    list [write_schematics cells_bad_generator.txt] [file exists [file join $work case_exit.spice]]
} {1 0}

test garbled {a line with a key and no value fails} {
    write_schematics cells_garbled.txt
} 1

test missing {a missing list fails} {
    write_schematics no_such_list.txt
} 1

set failed $::tcltest::numTests(Failed)
cleanupTests
quit [expr {$failed > 0}] -noprompt
