package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root check resistor_lengths.tcl]

set small {groups {A 1 B 2} w 0.35 l 3.5 pattern centroid}

proc findings {name {changes {}}} {
    global cases small
    set netlist [lengths::read_netlist [file join $cases $name.spice]]
    return [lengths::check_cell $name [dict merge $small $changes] $netlist]
}

# CLEAN

test clean {a clean array passes} {
    findings lengths_clean
} {}

test clean-extracted {the extracted 1:4 array passes} {
    set netlist [lengths::read_netlist [file join $cases lengths_1to4_w0p69.spice]]
    lengths::check_cell res_1to4_w0p69 {groups {A 1 B 4} w 0.69 l 6.9 pattern centroid} $netlist
} {}

test clean-wires {a chain in pieces joined by wires passes} {
    findings lengths_wires
} {}

# LENGTH TOLERANCE

test short-fails {a segment 10 nm short fails} {
    findings lengths_short
} {{a segment is 3.49 um long, not 3.5} {B is 6.990 um long, not 7.000}}

test short-within {a segment 2 nm short passes} {
    findings lengths_short_within
} {}

test long-fails {a segment 10 nm long fails} {
    findings lengths_long
} {{a segment is 3.51 um long, not 3.5} {A is 3.510 um long, not 3.500}}

test offset-fails {a segment 10 nm long beside one 10 nm short fails} -body {
    expr {[llength [findings lengths_offset]] > 0}
} -result 1

# DEVICES AND BODIES

test width-fails {a segment of another width fails} {
    findings lengths_width
} {{a segment of res_xhigh_po_0p69 where the cell has w = 0.35}}

test dummy-missing {a missing dummy fails} {
    findings lengths_no_dummy
} {{1 dummies where the cell has 2}}

test body-ring {a body off VSS fails when the cell has a ring} {
    findings lengths_body
} {{a segment body off VSS} {segment bodies on 2 nets}}

test body-ring0-split {bodies on two nets fail without a ring} {
    findings lengths_body {ring 0}
} {{segment bodies on 2 nets}}

test substrate-ring {bodies on one net other than VSS fail when the cell has a ring} {
    llength [findings lengths_substrate]
} 5

test substrate-ring0 {bodies on one net other than VSS pass without a ring} {
    findings lengths_substrate {ring 0}
} {}

# CONNECTIONS

test branch {two segments at one node fail} {
    findings lengths_branch
} {{B is not one series chain (2 segments at one node)} {B has 1 segments, not 2} {B is 3.500 um long, not 7.000} {2 segments in no resistor}}

test shorted-ends {the two ports of one resistor shorted together fail} {
    findings lengths_shorted_ends
} {{ports A1 and A2 are shorted} {A has 0 segments, not 1} {A is 0.000 um long, not 3.500} {1 segments in no resistor}}

test shorted-groups {the end of A shorted to the start of B fails} -body {
    expr {[llength [findings lengths_shorted_groups]] > 0}
} -result 1

test shorted-vss {the end of A shorted to VSS fails} -body {
    expr {[llength [findings lengths_shorted_vss]] > 0}
} -result 1

# JUNCTION PORTS

set string {groups {A 3} w 0.35 l 3.5 taps 1}

proc tap_findings {name {changes {}}} {
    global cases string
    set netlist [lengths::read_netlist [file join $cases $name.spice]]
    return [lengths::check_cell $name [dict merge $string $changes] $netlist]
}

test taps-clean {a string with each junction port on its own junction passes} {
    tap_findings lengths_taps
} {}

test taps-extracted {the extracted res_ptat with its nine junction ports passes} {
    set netlist [lengths::read_netlist [file join $cases lengths_ptat_taps.spice]]
    lengths::check_cell res_ptat {groups {A 10} w 0.69 l 20.01 taps 1} $netlist
} {}

test taps-extracted-untapped {the same netlist fails where the cell has no taps} {
    set netlist [lengths::read_netlist [file join $cases lengths_ptat_taps.spice]]
    lrange [lengths::check_cell res_ptat {groups {A 10} w 0.69 l 20.01} $netlist] 0 1
} {{a port A_1 that the cell does not have} {a port A_2 that the cell does not have}}

test taps-off {junction ports fail where the cell has taps 0} {
    tap_findings lengths_taps {taps 0}
} {{a port A_1 that the cell does not have} {a port A_2 that the cell does not have}}

test taps-swapped {junction ports on each other's junctions fail} {
    tap_findings lengths_taps_swapped
} {{A_1 is on the junction after unit 2, not 1} {A_2 is on the junction after unit 1, not 2}}

test taps-shorted {two junction ports shorted together fail} {
    lindex [tap_findings lengths_taps_shorted] 0
} {ports A_1 and A_2 are shorted}

test taps-shorted-chain {the short also breaks the chain and moves the second port} {
    lrange [tap_findings lengths_taps_shorted] 1 end
} {{A is not one series chain (2 segments at one node)} {A has 1 segments, not 3} {A is 3.500 um long, not 10.500} {A_2 is on the junction after unit 1, not 2} {2 segments in no resistor}}

test taps-end {a junction port on the end of the string fails} {
    tap_findings lengths_taps_end
} {{ports A_2 and A2 are shorted} {A_2 is on no junction of A}}

test taps-loose {a junction port on no segment fails} {
    tap_findings lengths_taps_loose
} {{A_2 is on no junction of A}}

test taps-missing {a missing junction port fails} {
    tap_findings lengths_taps_missing
} {{no port A_2}}

test taps-bad {a taps setting other than 0 or 1 fails} {
    list [tap_findings lengths_taps {taps 2}] [tap_findings lengths_taps {taps yes}]
} {{{taps must be 0 or 1, got '2'}} {{taps must be 0 or 1, got 'yes'}}}

# BAD NETLISTS

test unparsed {a line the reader does not know fails} -body {
    findings lengths_unparsed
} -returnCodes error -match glob \
    -result {*lengths_unparsed.spice:8: unparsed line 'X5 A1 A2 VSS sky130_fd_pr__res_high_po_0p35 l=3.5'}

test no-subckt {a netlist without a .subckt line fails} -body {
    findings lengths_no_subckt
} -returnCodes error -match glob -result {*lengths_no_subckt.spice: no .subckt line}

# CELL LISTS

test main-clean {every array of the list passes, and the pnp_array line is left out because it holds no resistor} -body {
    lengths::main [file join $cases lengths_cells.txt] $cases
} -result 0 -output {resistor_lengths: lengths_clean PASS
resistor_lengths: lengths_wires PASS
resistor_lengths: lengths_substrate PASS
resistor_lengths: lengths_1to4_w0p69 PASS
}

test main-missing {a missing netlist fails while the others still pass} -body {
    lengths::main [file join $cases lengths_missing.txt] $cases
} -result 1 -match glob -output {resistor_lengths: lengths_clean PASS
resistor_lengths: lengths_absent FAIL: couldn't open "*lengths_absent.spice": no such file or directory
}

test main-no-arrays {a list without a resistor array fails} -body {
    lengths::main [file join $cases lengths_no_res.txt] $cases
} -result 1 -match glob -output {resistor_lengths: FAIL: no resistor array in *lengths_no_res.txt
}

# COMMAND LINE

set script [file join $root check resistor_lengths.tcl]

test command-clean {the command exits 0 on the clean list} {
    list [catch {exec tclsh $script [file join $cases lengths_cells.txt] $cases} output] \
        [regexp -all PASS $output]
} {0 4}

test command-no-arrays {the command exits 1 on a list without arrays} {
    list [catch {exec tclsh $script [file join $cases lengths_no_res.txt] $cases} output] \
        [string match "*FAIL: no resistor array*" $output]
} {1 1}

# MAKE

# make resistor-lengths in an empty folder, with cell lists of its own and
# a stand-in signoff first on the path, so no cell is built and the
# project's log is left alone. Returns the exit status and the lines printed.
proc make_lengths {name lines} {
    global root
    set folder [file join $root build tests resistor_lengths $name]
    file delete -force $folder
    file mkdir [file join $folder bin] [file join $folder cells]
    foreach list_name {pnp_array res_array} {
        close [open [file join $folder cells $list_name.txt] w]
    }
    set stand_in [file join $folder bin signoff]
    set handle [open $stand_in w]
    puts $handle "#!/bin/sh"
    foreach line $lines {
        puts $handle "echo '$line'"
    }
    puts $handle "exit 1"
    close $handle
    file attributes $stand_in -permissions 0755
    set status [catch {
        exec env PATH=[file join $folder bin]:$::env(PATH) \
            make -s -C $folder -f [file join $root Makefile] resistor-lengths 2>@1
    } output]
    return [list $status [lsearch -all -inline -not -regexp [split $output \n] {^make|^child process exited}]]
}

test make-mismatch {a failed extraction prints its failing line and none of the cells it wrote} {
    make_lengths mismatch {
        {wrote build/extracted/res_a.spice}
        {FAIL  res_b: the layout does not match the schematic: XRA1 is res_xhigh_po W=0.69 L=0.71 in the schematic and W=0.69 L=0.51 in the layout}
        {wrote build/extracted/res_c.spice}
    }
} {1 {{FAIL  res_b: the layout does not match the schematic: XRA1 is res_xhigh_po W=0.69 L=0.71 in the schematic and W=0.69 L=0.51 in the layout}}}

test make-silent {a failed extraction that printed only wrote lines prints the log's tail} {
    make_lengths silent {
        {wrote build/extracted/res_a.spice}
        {wrote build/extracted/res_b.spice}
    }
} {1 {{wrote build/extracted/res_a.spice} {wrote build/extracted/res_b.spice}}}

set failed $::tcltest::numTests(Failed)
cleanupTests
quit [expr {$failed > 0}] -noprompt
