package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests ratio_benches]
file delete -force $work
file mkdir $work

proc write_deck {kind list_text {script ratio.tcl}} {
    global root work
    set list_path [file join $work $kind.txt]
    set handle [open $list_path w]
    puts $handle $list_text
    close $handle
    set deck [file join $work $kind.sp]
    file delete -force $deck
    set failed [catch {exec tclsh [file join $root benches $kind $script] $list_path $deck 2>@1}]
    set text ""
    if {[file exists $deck]} {
        set handle [open $deck]
        set text [read $handle]
        close $handle
    }
    return [list $failed $text]
}

# PNP ARRAYS

proc write_dvbe_deck {list_text} {
    write_deck pnp_array $list_text dvbe.tcl
}

set pnp_arrays "cell_pa  generator pnp_array  n 2  unit W3p40L3p40
cell_pb  generator pnp_array  n 8  unit W0p68L0p68
cell_pc  generator pnp_array  n 3"

test pnp-every-cell {each array is placed, driven on both sides and printed under its name} {
    lassign [write_dvbe_deck $pnp_arrays] failed text
    set found {}
    foreach cell {cell_pa cell_pb cell_pc} {
        lappend found [regexp "\nX$cell ${cell}_ea ${cell}_eb 0 $cell\n" $text] \
            [regexp "\nI${cell}_a 0 ${cell}_ea \\S+\nI${cell}_b 0 ${cell}_eb \\S+\n" $text] \
            [regexp "\necho $cell\nlet difference = v\\(${cell}_ea\\) - v\\(${cell}_eb\\)\n" $text]
    }
    list $failed $found [regexp -all {\nprint slope_err_pct\n} $text]
} {0 {1 1 1 1 1 1 1 1 1} 3}

test pnp-slope {the slope is fitted over 25 to 45 C and held against (k/q) ln N of its own array} {
    lassign [write_dvbe_deck $pnp_arrays] failed text
    list $failed [regexp {\ndc temp 25 45 1\nlet t = "temp-sweep"\n} $text] \
        [regexp -all {8\.617333262e-5 \* ln\(2\)} $text] [regexp -all {8\.617333262e-5 \* ln\(8\)} $text] \
        [regexp -all {8\.617333262e-5 \* ln\(3\)} $text]
} {0 1 1 1 1}

test pnp-density {the small unit runs at the large unit's current density, and a unit left out is the large one} {
    lassign [write_dvbe_deck $pnp_arrays] failed text
    list $failed [regexp {Icell_pa_a 0 cell_pa_ea 1\.5e-07\n} $text] [regexp {Icell_pb_b 0 cell_pb_eb 6e-09\n} $text] \
        [regexp {Icell_pc_a 0 cell_pc_ea 1\.5e-07\n} $text]
} {0 1 1 1}

test pnp-one-to-one {a 1:1 array is left out, as it has no VBE difference} {
    lassign [write_dvbe_deck "cell_pd  generator pnp_array  n 1  unit W3p40L3p40
$pnp_arrays"] failed text
    list $failed [regexp {cell_pd} $text] [regexp -all {\nX} $text]
} {0 0 3}

test pnp-no-array {a list of 1:1 arrays alone fails and writes no deck} {
    write_dvbe_deck "cell_pd  generator pnp_array  n 1  unit W3p40L3p40"
} {1 {}}

test pnp-empty {a list of no cells fails} {
    write_dvbe_deck "# cell  parameters"
} {1 {}}

foreach {label value} {zero 0 nine 9 word eight fraction 2.5} {
    test pnp-n-$label "n $value fails" {
        write_dvbe_deck "cell_pe  generator pnp_array  n $value  unit W3p40L3p40"
    } {1 {}}
}

test pnp-n-eight {n 8 is written} {
    lindex [write_dvbe_deck "cell_pf  generator pnp_array  n 8  unit W3p40L3p40"] 0
} 0

test pnp-unit {a unit that is not a W and L size fails} {
    write_dvbe_deck "cell_pg  generator pnp_array  n 2  unit large"
} {1 {}}

test pnp-wrong-generator {a cell of another generator fails} {
    lindex [write_dvbe_deck "cell_ph  generator res_array  groups {A 1 B 1}  w 0.69  l 6.9"] 0
} 1

test pnp-garbled {a line with a key and no value fails} {
    write_dvbe_deck "cell_pi  generator pnp_array  n 2  unit"
} {1 {}}

test pnp-missing {a missing list fails} {
    global root work
    catch {exec tclsh [file join $root benches pnp_array dvbe.tcl] [file join $work none.txt] [file join $work none.sp] 2>@1}
} 1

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

test res-taps {a tapped string gets a node of its own on each junction port, in the cell's port order} {
    lassign [write_deck res_array "cell_t  generator res_array  groups {A 4}  w 0.69  l 20.01  taps 1"] failed text
    list $failed [regexp {\nXcell_t cell_t_A1 cell_t_A_1 cell_t_A_2 cell_t_A_3 cell_t_A2 0 cell_t\n} $text] \
        [regexp -all {cell_t_A_[0-9]} $text]
} {0 1 3}

test res-taps-pair {a tapped pair lists each group's junctions between its ends} {
    lassign [write_deck res_array "cell_u  generator res_array  groups {A 2 B 3}  w 0.35  l 3.5  taps 1"] failed text
    list $failed [regexp {\nXcell_u cell_u_A1 cell_u_A_1 cell_u_A2 cell_u_B1 cell_u_B_1 cell_u_B_2 cell_u_B2 0 cell_u\n} $text]
} {0 1}

test res-taps-off {without taps only the ends are connected} {
    lassign [write_deck res_array "cell_v  generator res_array  groups {A 4}  w 0.69  l 20.01  taps 0"] failed text
    list $failed [regexp {\nXcell_v cell_v_A1 cell_v_A2 0 cell_v\n} $text]
} {0 1}

foreach {label value} {two 2 word yes empty {{}}} {
    test res-taps-$label "a taps setting of $value fails" {
        lassign [write_deck res_array "cell_w  generator res_array  groups {A 4}  w 0.69  l 20.01  taps $value"] failed text
        list $failed $text
    } {1 {}}
}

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

test cap-into-bot {the error is read from the current into BOT, and the driven source's current is printed beside it} {
    lassign [write_deck cap_array "cell_g  generator cap_array  rows 2 columns 2  w 20 l 20  pattern {AB BB}"] failed text
    list $failed \
        [regexp {\nlet error_pct = 100 \* \(\(abs\(imag\(i\(Vcell_g_B_BOT\)\)\) / \(2 \* pi \* 1e6\) / 3\) / \(abs\(imag\(i\(Vcell_g_A_BOT\)\)\) / \(2 \* pi \* 1e6\) / 1\) - 1\)\nprint error_pct\n} $text] \
        [regexp {\nlet whole_port_error_pct = 100 \* \(\(abs\(imag\(i\(Vcell_g_B_B\)\)\) / \(2 \* pi \* 1e6\) / 3\) / \(abs\(imag\(i\(Vcell_g_A_A\)\)\) / \(2 \* pi \* 1e6\) / 1\) - 1\)\nprint whole_port_error_pct\n} $text] \
        [regexp {Vcell_g_A_BOT cell_g_A_BOT 0 0\n} $text] [regexp {Vcell_g_B_BOT cell_g_B_BOT 0 0\n} $text]
} {0 1 1 1 1}

test cap-counts-reversed {the larger group first gives the reversed counts} {
    lassign [write_deck cap_array "cell_h  generator cap_array  rows 2 columns 2  w 20 l 20  pattern {BA AA}"] failed text
    list $failed [regexp {/ 1\) / \(abs\(imag\(i\(Vcell_h_A_A\)\)\) / \(2 \* pi \* 1e6\) / 3\)} $text]
} {0 1}

test cap-ringless {an array without its tap ring has no VSS node, and one with it keeps its own} {
    lassign [write_deck cap_array "cell_ga  generator cap_array  rows 2 columns 4  w 27 l 27  pattern {ABAB BABA}  dummies 0  ring 0
cell_gb  generator cap_array  rows 2 columns 2  w 20 l 20  pattern {AB BB}  ring 1"] failed text
    list $failed [regexp {VSS} [join [lsearch -all -inline [split $text \n] *cell_ga*] \n]] \
        [regexp {\nXcell_ga_A cell_ga_A_A cell_ga_A_B cell_ga_A_BOT cell_ga\n} $text] \
        [regexp {\nXcell_gb_B cell_gb_B_A cell_gb_B_B cell_gb_B_BOT cell_gb_B_VSS cell_gb\n} $text] \
        [regexp {/ 4\) / \(abs\(imag\(i\(Vcell_ga_A_A\)\)\) / \(2 \* pi \* 1e6\) / 4\)} $text]
} {0 0 1 1 1}

# First line of what the capacitor bench printed, and whether it wrote a deck
proc cap_refusal {list_text} {
    global root work
    set list_path [file join $work cap_refusal.txt]
    set handle [open $list_path w]
    puts $handle $list_text
    close $handle
    set deck [file join $work cap_refusal.sp]
    file delete -force $deck
    set failed [catch {exec tclsh [file join $root benches cap_array ratio.tcl] $list_path $deck 2>@1} output]
    return [list $failed [lindex [split $output \n] 0] [file exists $deck]]
}

foreach value {2 -1 none} {
    test cap-ring-$value "ring '$value' fails, naming the cell and the value" {
        cap_refusal "cell_gc  generator cap_array  rows 2 columns 4  w 27 l 27  pattern {ABAB BABA}  dummies 0  ring $value"
    } [list 1 "ratio: cell_gc: ring must be 0 or 1, got '$value'" 0]
}

test cap-one-group {a pattern of one letter fails} {
    lindex [write_deck cap_array "cell_i  generator cap_array  rows 2 columns 2  w 20 l 20  pattern {AA AA}"] 0
} 1

test cap-wrong-generator {a cell of another generator fails} {
    lindex [write_deck cap_array "cell_j  generator res_array  groups {A 1 B 1}  w 0.69  l 6.9"] 0
} 1

# MIRRORS

proc write_mirror_deck {script mode list_text} {
    global root work
    set list_path [file join $work mirror_$mode.txt]
    set handle [open $list_path w]
    puts $handle $list_text
    close $handle
    set deck [file join $work mirror_$mode.sp]
    file delete -force $deck
    set command [list tclsh [file join $root benches mirror $script] $list_path $deck]
    if {$mode ne "offset"} {
        lappend command $mode
    }
    set failed [catch {exec {*}$command 2>@1}]
    set text ""
    if {[file exists $deck]} {
        set handle [open $deck]
        set text [read $handle]
        close $handle
    }
    return [list $failed $text]
}

set simple_n "cell_k  generator mirror  type simple  polarity n  ratio 4  w 20  l 1  fingers 2"
set cascode_p "cell_l  generator mirror  type cascode  polarity p  ratio 3  w 20  l 1  fingers 2"

test mirror-simple-n {a simple NMOS mirror takes 100 nA from VDD and holds OUT at IN} {
    lassign [write_mirror_deck ratio.tcl ratio $simple_n] failed text
    list $failed [regexp {Icell_k vdd cell_k_in 100e-9} $text] \
        [regexp {Ecell_k cell_k_force 0 cell_k_in 0 1} $text] \
        [regexp {Xcell_k cell_k_in cell_k_out 0 0 cell_k} $text] \
        [regexp {let error_pct = 100 \* \(i\(Vcell_k_sense\) / 4e-07 - 1\)} $text]
} {0 1 1 1 1}

test mirror-cascode-p {a cascode PMOS mirror pulls 100 nA out of IN, holds OUT 1.2 V below VDD and VB 0.25 V below IN} {
    lassign [write_mirror_deck ratio.tcl ratio $cascode_p] failed text
    list $failed [regexp {Icell_l cell_l_in 0 100e-9} $text] \
        [regexp {Vcell_l_out cell_l_force 0 \{vdd - 1.2\}} $text] \
        [regexp {Bcell_l_vb cell_l_vb 0 v = v\(cell_l_in\) - 0.25} $text] \
        [regexp {Xcell_l cell_l_in cell_l_out cell_l_vb vdd vdd cell_l} $text] \
        [regexp {let error_pct = 100 \* \(-i\(Vcell_l_sense\) / 3e-07 - 1\)} $text]
} {0 1 1 1 1 1}

test mirror-cascode-n-bias {a cascode NMOS mirror holds OUT at 1.2 V and VB 0.25 V above IN} {
    lassign [write_mirror_deck ratio.tcl ratio \
        "cell_m  generator mirror  type cascode  polarity n  ratio 2  w 20  l 1"] failed text
    list $failed [regexp {Vcell_m_out cell_m_force 0 1.2} $text] \
        [regexp {Bcell_m_vb cell_m_vb 0 v = v\(cell_m_in\) \+ 0.25} $text] \
        [regexp {/ 2e-07 - 1\)} $text]
} {0 1 1 1}

test mirror-skips-other-cells {pairs and devices in the list get no bench} {
    lassign [write_mirror_deck ratio.tcl ratio "$simple_n
cell_n  generator pair  polarity n  pattern abba  w 20  l 4  fingers 2"] failed text
    list $failed [regexp {cell_n} $text]
} {0 0}

test mirror-match-one-to-one {the match deck holds only the 1:1 mirrors, each under a name of its kind} {
    lassign [write_mirror_deck ratio.tcl match "$simple_n
cell_o  generator mirror  type simple  polarity n  ratio 1  w 20  l 1
cell_p  generator mirror  type cascode  polarity p  ratio 1  w 20  l 1"] failed text
    list $failed [regexp {cell_k} $text] [regexp {print n_simple_pct} $text] [regexp {print p_cascode_pct} $text]
} {0 0 1 1}

test mirror-match-twice {two 1:1 mirrors of one kind fail the match deck} {
    lindex [write_mirror_deck ratio.tcl match "cell_q  generator mirror  type simple  polarity n  ratio 1  w 20  l 1
cell_r  generator mirror  type simple  polarity n  ratio 1  w 10  l 2"] 0
} 1

test mirror-headroom {the headroom deck reads the cascode's inner nets and sweeps a 1:2 mirror's input} {
    lassign [write_mirror_deck ratio.tcl headroom "$cascode_p
cell_s  generator mirror  type simple  polarity n  ratio 2  w 20  l 1"] failed text
    list $failed [regexp {min\(v\(vdd\) - v\(xcell_l.inner_in\), v\(vdd\) - v\(xcell_l.inner_out\)\)} $text] \
        [regexp {dc Icell_s 90e-9 110e-9 20e-9} $text] [regexp {print error_pct} $text]
} {0 1 1 0}

test mirror-range {the range deck sweeps every OUT in one sweep and reads a PMOS mirror from VDD} {
    lassign [write_mirror_deck ratio.tcl range "$simple_n
$cascode_p"] failed text
    list $failed [regexp -all {\ndc } $text] [regexp {\ndc Vrange 0 1.8 0.01\n} $text] \
        [regexp {Vrange range 0 0\n} $text] [regexp -all {Vcell_[a-z]+_sense range cell_[a-z]+_out 0\n} $text] \
        [regexp {meas dc error_at_0p3_pct find error at=0.3\n} $text] \
        [regexp {meas dc error_at_0p3_pct find error at=1.5\n} $text]
} {0 1 1 1 2 1 1}

set block_p "cell_ba  generator mirror  type cascode  polarity p  units {24 24 6}  cascode_units {10 10 0}  w 20  l 1"

test mirror-units-block {a PMOS block holds OUT 1.2 V below VDD, OUT2 at the input device's drain, and reads OUT2 at a quarter} {
    lassign [write_mirror_deck ratio.tcl ratio $block_p] failed text
    list $failed \
        [regexp {Xcell_ba cell_ba_in cell_ba_out cell_ba_out2 cell_ba_vb cell_ba_inner_in cell_ba_inner_out vdd vdd cell_ba\n} $text] \
        [regexp {Vcell_ba_out cell_ba_force 0 \{vdd - 1.2\}} $text] \
        [regexp {Ecell_ba_out2 cell_ba_out2_force 0 cell_ba_inner_in 0 1} $text] \
        [regexp {let error_pct = 100 \* \(-i\(Vcell_ba_sense\) / 1e-07 - 1\)} $text] \
        [regexp {echo cell_ba OUT2\nlet error_pct = 100 \* \(-i\(Vcell_ba_sense_out2\) / 2.5e-08 - 1\)} $text]
} {0 1 1 1 1 1}

test mirror-units-simple {a simple NMOS block holds both outputs at IN, at twice and half the input} {
    lassign [write_mirror_deck ratio.tcl ratio \
        "cell_bb  generator mirror  type simple  polarity n  units {2 4 1}  w 2  l 0.5"] failed text
    list $failed [regexp {Xcell_bb cell_bb_in cell_bb_out cell_bb_out2 0 0 cell_bb\n} $text] \
        [regexp {Ecell_bb cell_bb_force 0 cell_bb_in 0 1} $text] \
        [regexp {Ecell_bb_out2 cell_bb_out2_force 0 cell_bb_in 0 1} $text] \
        [regexp {/ 2e-07 - 1} $text] [regexp {/ 5e-08 - 1} $text]
} {0 1 1 1 1 1}

test mirror-units-headroom {the headroom deck reads a block's inner nets from its ports} {
    lassign [write_mirror_deck ratio.tcl headroom $block_p] failed text
    list $failed [regexp {v\(vdd\) - v\(cell_ba_inner_in\)} $text] [regexp {xcell_ba\.} $text]
} {0 1 0}

foreach {label units} {zero {0 2} word {2 four} one 4} {
    test mirror-units-$label "unit counts '$units' fail" {
        lindex [write_mirror_deck ratio.tcl ratio \
            "cell_bc  generator mirror  type simple  polarity n  units {$units}  w 2  l 0.5"] 0
    } 1
}

test mirror-ratio-five {a ratio of 5 fails} {
    lindex [write_mirror_deck ratio.tcl ratio "cell_t  generator mirror  type simple  polarity n  ratio 5  w 20  l 1"] 0
} 1

test mirror-polarity {an unknown polarity fails} {
    lindex [write_mirror_deck ratio.tcl ratio "cell_u  generator mirror  type simple  polarity x  ratio 2  w 20  l 1"] 0
} 1

test mirror-none {a list without a mirror fails} {
    lindex [write_mirror_deck ratio.tcl ratio "cell_v  generator device  polarity n  w 1  l 1"] 0
} 1

test mirror-garbled {a line with a key and no value fails} {
    lindex [write_mirror_deck ratio.tcl ratio "cell_w  generator mirror  type"] 0
} 1

test mirror-mode {an unknown mode fails} {
    lindex [write_mirror_deck ratio.tcl sweep $simple_n] 0
} 1

test mirror-missing {a missing list fails} {
    global root work
    catch {exec tclsh [file join $root benches mirror ratio.tcl] [file join $work none.txt] [file join $work none.sp] 2>@1}
} 1

# PAIRS

test offset-pair-n {an NMOS pair sinks 200 nA from its source and sweeps G2 0.2 V either side of 0.9 V} {
    lassign [write_mirror_deck offset.tcl offset "cell_x  generator pair  polarity n  pattern abba  w 20  l 4  fingers 2"] failed text
    list $failed [regexp {Icell_x_tail cell_x_source 0 200e-9} $text] \
        [regexp {Xcell_x cell_x_g1 cell_x_g2 cell_x_d1 cell_x_d2 cell_x_source 0 cell_x} $text] \
        [regexp {Vcell_x_g2 cell_x_g2 step 0.9\n} $text] [regexp {\ndc Vstep -0.2000 0.2000 0.0005\n} $text] \
        [regexp {let cell_x_mv = 1000 \* \(balance - 0.9\)} $text]
} {0 1 1 1 1 1}

test offset-pair-p {a PMOS pair takes 200 nA from VDD with its drains at 0.3 V} {
    lassign [write_mirror_deck offset.tcl offset "cell_y  generator pair  polarity p  pattern cross_quad  w 20  l 1"] failed text
    list $failed [regexp {Icell_y_tail vdd cell_y_source 200e-9} $text] \
        [regexp {Vcell_y_d1 cell_y_d1 0 0.3} $text] \
        [regexp {Vcell_y_g2 cell_y_g2 step 0.6\n} $text]
} {0 1 1 1}

test offset-pairs-one-sweep {two pairs share one sweep of G2 about their own G1} {
    lassign [write_mirror_deck offset.tcl offset "cell_x  generator pair  polarity n  pattern abba  w 20  l 4  fingers 2
cell_y  generator pair  polarity p  pattern cross_quad  w 20  l 1"] failed text
    list $failed [regexp -all {\ndc } $text] [regexp -all {\nVstep step 0 0\n} $text] \
        [regexp {meas dc balance find v\(cell_y_g2\) when difference=0} $text]
} {0 1 1 1}

test offset-pair-split {a split-source pair has both sources on the tail} {
    lassign [write_mirror_deck offset.tcl offset "cell_xs  generator pair  polarity n  pattern abba  source split  w 20  l 4  fingers 2"] failed text
    list $failed [regexp {Xcell_xs cell_xs_g1 cell_xs_g2 cell_xs_d1 cell_xs_d2 cell_xs_source cell_xs_source 0 cell_xs} $text]
} {0 1}

test offset-pair-source {an unknown source fails} {
    lindex [write_mirror_deck offset.tcl offset "cell_xt  generator pair  polarity n  pattern abba  source both  w 20  l 4"] 0
} 1

test offset-none {a list without a pair fails} {
    lindex [write_mirror_deck offset.tcl offset $simple_n] 0
} 1

test offset-polarity {an unknown polarity fails} {
    lindex [write_mirror_deck offset.tcl offset "cell_z  generator pair  polarity x  pattern abba  w 20  l 4"] 0
} 1

set failed $::tcltest::numTests(Failed)
cleanupTests
quit [expr {$failed > 0}] -noprompt
