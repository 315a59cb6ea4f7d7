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
