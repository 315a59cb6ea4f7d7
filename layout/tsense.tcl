set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require pastrel
source [file join $root schematic cell_list.tcl]

namespace eval tsense {
    variable track 0.8      ;# channel track pitch, metal4
    variable wire 0.3       ;# metal3 and metal4 wires
    variable cell_gap 2.0   ;# between cells of a row, keeps n-wells and taps apart
    variable row_gap 2.0
    variable edge 10.0      ;# left of the cells: supply strap, shield and risers
    variable placed {}      ;# instance -> {cell dx dy}
    variable ports {}       ;# cell -> port -> {x y}
    variable shapes {}      ;# metal3 of the routing, by net
}

# CELLS

# Builds every cell that the front end uses from its line in cells/*.txt
proc tsense::build_cells {names} {
    variable ports
    global root
    set lines {}
    foreach list_path [lsort [glob -directory [file join $root cells] *.txt]] {
        set lines [concat $lines [read_cells $list_path]]
    }
    foreach name $names {
        if {![dict exists $lines $name]} {
            error "tsense: cell $name is in no list under cells/"
        }
        set parameters [dict get $lines $name]
        set generator [dict get $parameters generator]
        pastrel::$generator [dict merge [dict remove $parameters generator] [list name $name]]
        dict set ports $name [port_places $name]
    }
}

# Centre of each port of a built cell, and the cell's bounding box, in microns
proc tsense::port_places {cell} {
    load $cell
    select top cell
    set saved [lindex [units] 0]
    units microns
    set places {}
    set index [port first]
    while {$index != -1} {
        set name [port $index name]
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        dict set places $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        set index [port $index next]
    }
    select top cell
    dict set places _bbox [box values]
    units $saved
    return $places
}

proc tsense::bbox {cell} {
    variable ports
    return [dict get $ports $cell _bbox]
}

proc tsense::size {cell} {
    lassign [bbox $cell] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Places a cell with the lower left of its bounding box at x y
proc tsense::place {cell instance x y} {
    variable placed
    lassign [bbox $cell] x1 y1
    pastrel::place_box $x $y $x $y
    getcell $cell
    identify $instance
    select clear
    dict set placed $instance [list $cell [expr {$x - $x1}] [expr {$y - $y1}]]
}

proc tsense::pin {instance port} {
    variable placed
    variable ports
    lassign [dict get $placed $instance] cell dx dy
    if {![dict exists $ports $cell $port]} {
        error "tsense: $instance ($cell) has no port $port"
    }
    lassign [dict get $ports $cell $port] x y
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

proc tsense::outline {instance} {
    variable placed
    lassign [dict get $placed $instance] cell dx dy
    lassign [bbox $cell] x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# WIRES

proc tsense::via3 {x y} {
    pastrel::rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    pastrel::rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    pastrel::rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Every metal3 shape of the routing is recorded with its net. A shape that
# comes within the metal3 spacing of another shape without touching it is
# refused, whatever its net, because two wires of one net that nearly
# touch leave a notch.
proc tsense::metal3 {net x1 y1 x2 y2} {
    variable shapes
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    foreach shape $shapes {
        lassign $shape other ox1 oy1 ox2 oy2
        set near [expr {$ox1 < $x2 + 0.3 && $x1 < $ox2 + 0.3 && $oy1 < $y2 + 0.3 && $y1 < $oy2 + 0.3}]
        set touching [expr {$ox1 <= $x2 && $x1 <= $ox2 && $oy1 <= $y2 && $y1 <= $oy2}]
        if {$near && ($other ne $net || !$touching)} {
            error "tsense: $net at ($x1 $y1 $x2 $y2) comes near $other at ($ox1 $oy1 $ox2 $oy2)"
        }
    }
    lappend shapes [list $net $x1 $y1 $x2 $y2]
    pastrel::rect metal3 $x1 $y1 $x2 $y2
}

proc tsense::vertical {net x y1 y2} {
    lassign [lsort -real [list $y1 $y2]] y1 y2
    metal3 $net [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
}

proc tsense::horizontal {net y x1 x2} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    metal3 $net [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}

proc tsense::track {y x1 x2} {
    variable wire
    lassign [lsort -real [list $x1 $x2]] x1 x2
    pastrel::wire_horizontal metal4 $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $wire
}

# A metal2 port of a cell taken up to metal3, along x to a free column
# where one is given, and on to its channel track in metal4. Returns the
# column.
proc tsense::drop {net instance port track_y {column ""}} {
    lassign [pin $instance $port] x y
    pastrel::via2 $x $y
    if {$column ne ""} {
        horizontal $net $y $x $column
        set x $column
    }
    vertical $net $x $y $track_y
    via3 $x $track_y
    return $x
}

# A device's ports into a channel. Where the gate lies within a wire pitch
# of the drain or source it takes the free column right of the cell, and
# so does the drain in a row whose ports run down past its gate.
proc tsense::device_drops {instance nets levels direction} {
    variable cell_gap
    set routed {}
    lassign [outline $instance] x1 y1 x2 y2
    set column [expr {$x2 + $cell_gap / 2.0}]
    set gate_x [lindex [pin $instance GATE] 0]
    set near 0
    foreach port {DRAIN SOURCE} {
        if {[dict exists $nets $port] && abs([lindex [pin $instance $port] 0] - $gate_x) < 0.8} {
            set near 1
        }
    }
    foreach port {DRAIN GATE SOURCE} {
        if {![dict exists $nets $port]} {
            continue
        }
        set net [dict get $nets $port]
        set moved [expr {$near && (($direction eq "up" && $port eq "GATE")
                                  || ($direction eq "down" && $port eq "DRAIN"))}]
        dict lappend routed $net [drop $net $instance $port [dict get $levels $net] \
                                      [expr {$moved ? $column : ""}]]
    }
    return $routed
}

proc tsense::mark {net layer x y} {
    pastrel::rect $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    pastrel::place_box [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    label $net FreeSans 0.3um 0 0 0 c $layer
    select clear
}

# A source on the supply: its metal2 track runs on left to the cell's own
# ring, where a via lands on the ring's metal1.
proc tsense::tie_to_ring {instance port} {
    lassign [pin $instance $port] x y
    lassign [outline $instance] x1
    set ring_x [expr {$x1 + [ring_offset $instance]}]
    pastrel::wire_horizontal metal2 $y [expr {$ring_x - 0.16}] $x 0.32
    pastrel::via1 $ring_x $y
}

# Middle of the left side of a cell's tap ring from its outline: n-wells
# reach 0.2 um beyond the ring
proc tsense::ring_offset {instance} {
    variable placed
    set cell [lindex [dict get $placed $instance] 0]
    if {[string match *_p_* $cell]} {
        return 0.5
    }
    return 0.3
}

# FLOORPLAN
# The PNP array, the PTAT string and the pair form the bottom row, with the
# two output switches over the pair, and their ports run up into channel B.
# The PMOS block stands over channel B, and a row of devices over the block
# runs its ports down through it. The remaining switches and the start-up
# run theirs up into channel C, under the hold capacitors. Risers at the
# left edge join the two channels.

proc tsense::draw {} {
    variable ports
    variable track
    variable cell_gap
    variable row_gap
    variable edge
    variable wire

    build_cells {
        pnp_array_n8 res_ptat pair_n_abba_split device_n_w0p42_l2 device_n_w5_l4
        device_n_w1_l1 device_n_w0p42_l1 device_n_w0p5_l0p5 device_p_w2_l4
        device_p_w0p42_l1 device_p_w0p42_l20 device_p_w1_l0p5 device_p_w0p42_l2
        mirror_p_cascode_24_24_6 cap_hold_ringless
    }
    pastrel::new_cell tsense tsense

    # ROW 1
    set x 0.0
    foreach {cell instance} {
        pnp_array_n8 q_array res_ptat r_ptat pair_n_abba_split m_pair
    } {
        place $cell $instance $x 0.0
        set x [expr {$x + [lindex [size $cell] 0] + $cell_gap}]
    }
    set row1_top [lindex [size pnp_array_n8] 1]

    # The output switches stand over the right half of the pair, clear of
    # the columns that its ports take up.
    lassign [outline m_pair] pair_x1 pair_y1 pair_x2 pair_y2
    set x [expr {$pair_x2 - 2 * [lindex [size device_n_w0p42_l2] 0] - $cell_gap}]
    set y [expr {$row1_top - [lindex [size device_n_w0p42_l2] 1]}]
    foreach instance {m20 m21} {
        place device_n_w0p42_l2 $instance $x $y
        set x [expr {$x + [lindex [size device_n_w0p42_l2] 0] + $cell_gap}]
    }

    # CHANNEL B
    # The emitter buses of the array stand 1.0 um apart and the pair's
    # sources 1.2 um, so VBE and rtop sit that far above VBE8 and VBE to
    # give each matched pair of wires equal lengths. VSS parts the outputs
    # from the enables.
    set b_bottom [expr {$row1_top + $row_gap}]
    set b_y [dict create VBE8 0.0 VBE 1.0 rtop 2.2]
    set level 2.2
    foreach net {VSS ngate pgate en_b nbias cascode kick pullup} {
        set level [expr {$level + $track}]
        dict set b_y $net $level
    }
    dict for {net level} $b_y {
        dict set b_y $net [expr {$b_bottom + $level}]
    }
    set b_top [expr {$b_bottom + $level}]

    # BLOCK AND ROW 3
    set block_y [expr {$b_top + $row_gap}]
    place mirror_p_cascode_24_24_6 m_block 0.0 $block_y
    set row3_y [expr {$block_y + [lindex [size mirror_p_cascode_24_24_6] 1] + $row_gap}]
    set x 0.0
    foreach {cell instance} {
        device_n_w1_l1 m14 device_n_w5_l4 m8 device_n_w5_l4 m9 device_p_w0p42_l20 m12
    } {
        # M9's drain and the block's VB are one net, so they share a column
        if {$instance eq "m9"} {
            set shift [expr {[lindex [pin m_block VB] 0] - [lindex [dict get $ports $cell DRAIN] 0]
                             - ($x - [lindex [bbox $cell] 0])}]
            set x [expr {$x + max(0.0, $shift)}]
        }
        place $cell $instance $x $row3_y
        set x [expr {$x + [lindex [size $cell] 0] + $cell_gap}]
    }
    set row3_top [expr {$row3_y + [lindex [size device_n_w5_l4] 1]}]

    # ROW 4
    set row4_y [expr {$row3_top + $row_gap}]
    set x 0.0
    foreach {cell instance} {
        device_n_w0p42_l2 m11 device_n_w0p42_l1 m15 device_n_w0p5_l0p5 m17
        device_n_w0p42_l2 m22 device_n_w0p42_l2 m23 device_p_w2_l4 m10
        device_p_w0p42_l1 m13 device_p_w1_l0p5 m16 device_p_w0p42_l2 m18
        device_p_w0p42_l2 m19
    } {
        place $cell $instance $x $row4_y
        set x [expr {$x + [lindex [size $cell] 0] + $cell_gap}]
    }
    set row4_top [expr {$row4_y + [lindex [size device_p_w2_l4] 1]}]

    # CHANNEL C
    set channel_c {cascode pgate kick pullup en_b EN ngate nbias}
    set c_bottom [expr {$row4_top + $row_gap}]
    set c_y {}
    set index 0
    foreach net $channel_c {
        dict set c_y $net [expr {$c_bottom + $index * $track}]
        incr index
    }
    set c_top [expr {$c_bottom + ([llength $channel_c] - 1) * $track}]

    # CAPACITORS
    set cap_y [expr {$c_top + $row_gap + 1.0}]
    place cap_hold_ringless c_hold 0.0 $cap_y

    return [dict create b_y $b_y c_y $c_y row1_top $row1_top b_top $b_top \
                block_y $block_y row3_y $row3_y row4_y $row4_y row4_top $row4_top \
                c_top $c_top cap_y $cap_y]
}

# ROUTING

# Two wires of a matched pair, in um, must agree to the grid
proc tsense::matched {what first second} {
    puts "tsense: $what [format %.3f $first] and [format %.3f $second] um"
    if {abs($first - $second) > 0.0025} {
        error "tsense: $what differ, [format %.3f $first] against [format %.3f $second] um"
    }
}

proc tsense::merge {columns more} {
    dict for {net xs} $more {
        dict lappend columns $net {*}$xs
    }
    return $columns
}

proc tsense::route {plan} {
    variable track
    variable edge
    variable wire
    dict with plan {}
    set channel_x {}

    # ROW 1 UP INTO CHANNEL B
    # The two emitter buses leave the array by the same metal4 hop and the
    # same length of metal3, so the emitter wires match.
    lassign [pin q_array EA] ea_x ea_y
    lassign [pin q_array EB] eb_x eb_y
    set hop 2.0
    set vbe_x [expr {$ea_x + 0.3}]
    set vbe8_x [expr {$ea_x + 1.5}]
    set lengths {}
    foreach {net x y} [list VBE $vbe_x $ea_y VBE8 $vbe8_x $eb_y] {
        via3 $x $y
        pastrel::wire_vertical metal4 $x [expr {$y - 0.2}] [expr {$y + $hop + 0.2}] $wire
        via3 $x [expr {$y + $hop}]
        vertical $net $x [expr {$y + $hop}] [dict get $b_y $net]
        via3 $x [dict get $b_y $net]
        dict lappend channel_x $net $x
        lappend lengths [expr {[dict get $b_y $net] - $y}]
    }
    matched "emitter wires" {*}$lengths

    # Pair: the sources match, and the diode's gate, drain and the other
    # gate are one net
    set lengths {}
    foreach {net port} {VBE S1 rtop S2} {
        dict lappend channel_x $net [drop $net m_pair $port [dict get $b_y $net]]
        lappend lengths [expr {[dict get $b_y $net] - [lindex [pin m_pair $port] 1]}]
    }
    matched "pair sources" {*}$lengths

    # PTAT string ends, from the bottom heads up through the string
    foreach {net port} {rtop A1 VBE8 A2} {
        lassign [pin r_ptat $port] x y
        pastrel::via1 $x $y
        pastrel::via2 $x $y
        vertical $net $x $y [dict get $b_y $net]
        via3 $x [dict get $b_y $net]
        dict lappend channel_x $net $x
    }

    lassign [pin m_pair G1] g1_x g1_y
    lassign [pin m_pair G2] g2_x g2_y
    lassign [pin m_pair D1] d1_x d1_y
    pastrel::via2 $g1_x $g1_y
    pastrel::via2 $g2_x $g2_y
    pastrel::via2 $d1_x $d1_y
    horizontal ngate $g2_y $g1_x $g2_x
    vertical ngate $g1_x $g2_y [dict get $b_y ngate]
    via3 $g1_x [dict get $b_y ngate]
    dict lappend channel_x ngate $g1_x
    dict lappend channel_x pgate [drop pgate m_pair D2 [dict get $b_y pgate]]

    # Output switches
    foreach {instance net} {m20 VBE m21 VBE8} {
        set channel_x [merge $channel_x [device_drops $instance [list DRAIN $net GATE en_b] $b_y up]]
        tie_to_ring $instance SOURCE
    }

    # BLOCK DOWN INTO CHANNEL B
    foreach {net port} {pgate IN ngate OUT nbias OUT2 cascode VB} {
        dict lappend channel_x $net [drop $net m_block $port [dict get $b_y $net]]
    }
    tie_to_ring m_block SOURCE

    # ROW 3 DOWN THROUGH THE BLOCK
    foreach {instance nets} {
        m14 {DRAIN kick GATE ngate} m8 {DRAIN nbias GATE nbias}
        m9 {DRAIN cascode GATE nbias} m12 {DRAIN kick GATE ngate SOURCE pullup}
    } {
        set channel_x [merge $channel_x [device_drops $instance $nets $b_y down]]
    }
    foreach instance {m14 m8 m9} {
        tie_to_ring $instance SOURCE
    }

    # ROW 4 UP INTO CHANNEL C
    set c_x {}
    foreach {instance nets} {
        m11 {DRAIN pgate GATE kick} m15 {DRAIN kick GATE en_b} m17 {DRAIN en_b GATE EN}
        m22 {DRAIN ngate GATE en_b} m23 {DRAIN nbias GATE en_b} m10 {DRAIN cascode GATE cascode}
        m13 {DRAIN pullup GATE en_b} m16 {DRAIN en_b GATE EN} m18 {DRAIN pgate GATE EN}
        m19 {DRAIN cascode GATE EN}
    } {
        set c_x [merge $c_x [device_drops $instance $nets $c_y up]]
    }
    foreach instance {m11 m15 m17 m22 m23 m10 m13 m16 m18 m19} {
        tie_to_ring $instance SOURCE
    }

    # RISERS BETWEEN THE CHANNELS
    set riser_x -2.0
    foreach net {pgate kick pullup en_b ngate nbias cascode} {
        vertical $net $riser_x [dict get $b_y $net] [dict get $c_y $net]
        via3 $riser_x [dict get $b_y $net]
        via3 $riser_x [dict get $c_y $net]
        dict lappend channel_x $net $riser_x
        dict lappend c_x $net $riser_x
        set riser_x [expr {$riser_x - $track}]
    }

    # TRACKS
    foreach {spans levels} [list $channel_x $b_y $c_x $c_y] {
        dict for {net xs} $spans {
            set xs [lsort -real $xs]
            track [dict get $levels $net] [lindex $xs 0] [lindex $xs end]
        }
    }
    return [dict create channel_x $channel_x c_x $c_x riser_x $riser_x]
}

# SUPPLIES AND OUTPUTS
# Each row's tap rings stand on a metal1 rail, VSS from the strap at the
# left edge and VDD from the strap at the right. The VBE riser runs up the
# left edge to the capacitors with a VSS shield between it and the other
# risers, and the VBE8 riser up the right edge.

proc tsense::finish {plan routes} {
    variable track
    variable edge
    variable wire
    variable placed
    dict with plan {}
    dict with routes {}

    set right 0.0
    foreach instance [dict keys $placed] {
        set right [expr {max($right, [lindex [outline $instance] 2])}]
    }
    set vss_x [expr {-$edge}]
    set vdd_x [expr {$right + 4.0}]
    set vbe_x [expr {$riser_x - 1.6}]
    set shield_x [expr {$riser_x - 0.8}]
    set vbe8_x [expr {$right + 1.6}]
    lassign [outline c_hold] cap_x1 cap_y1 cap_x2 cap_y2

    # RAILS
    foreach {supply instances} {
        VSS {q_array r_ptat m_pair} VSS {m14 m8 m9} VDD {m12}
        VSS {m11 m15 m17 m22 m23} VDD {m10 m13 m16 m18 m19}
    } {
        set xs {}
        set bottom ""
        foreach instance $instances {
            lassign [outline $instance] x1 y1 x2
            set ring_y [expr {$y1 + [ring_offset $instance] - 0.3}]
            lappend xs $x1 $x2
            set bottom $ring_y
        }
        if {$supply eq "VSS"} {
            set x1 [expr {$vss_x - 0.5}]
            set x2 [tcl::mathfunc::max {*}$xs]
        } else {
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [expr {$vdd_x + 0.5}]
        }
        pastrel::rect metal1 $x1 $bottom $x2 [expr {$bottom + 0.6}]
    }

    # Output switches down to the pair's ring
    lassign [outline m_pair] pair_x1 pair_y1 pair_x2 pair_y2
    foreach instance {m20 m21} {
        lassign [outline $instance] x1 y1 x2 y2
        pastrel::rect metal1 $x1 [expr {$pair_y2 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
    }

    # Block ring to the VDD strap
    lassign [outline m_block] x1 y1 x2 y2
    set ring_y [expr {$y1 + 0.5}]
    pastrel::rect metal1 [expr {$x2 - 0.8}] $ring_y [expr {$vdd_x + 0.5}] [expr {$ring_y + 0.6}]

    # STRAPS
    set top [expr {$row4_top + 0.5}]
    pastrel::rect metal1 [expr {$vss_x - 0.5}] -0.5 [expr {$vss_x + 0.5}] $top
    pastrel::rect metal1 [expr {$vdd_x - 0.5}] -0.5 [expr {$vdd_x + 0.5}] $top

    # SHIELD
    # The shield lands on the VSS strap through metal2 and carries the VSS
    # track of channel B, which parts the outputs' tracks from the enables'.
    set cap_bottom_plate [expr {$cap_y1 + 2.35 + 28.75}]
    set shield_y1 [expr {[dict get $b_y VSS] - 2.0}]
    vertical VSS $shield_x $shield_y1 $cap_bottom_plate
    pastrel::via2 $shield_x $shield_y1
    pastrel::wire_horizontal metal2 $shield_y1 [expr {$vss_x - 0.16}] $shield_x 0.32
    pastrel::via1 $vss_x $shield_y1
    via3 $shield_x [dict get $b_y VSS]
    track [dict get $b_y VSS] $shield_x [expr {$right - 1.0}]

    # CAPACITORS
    # The bottom plate leaves its left bridge in metal3 along the middle of
    # the channel between the unit rows, to keep capm.11 from the units.
    lassign [pin c_hold BOT] bot_x bot_y
    horizontal VSS $cap_bottom_plate $shield_x $bot_x
    set vbe_y [expr {$cap_y1 + 20.0}]
    lassign [pin c_hold A] a_x
    vertical VBE $vbe_x [dict get $b_y VBE] $vbe_y
    via3 $vbe_x [dict get $b_y VBE]
    via3 $vbe_x $vbe_y
    pastrel::wire_horizontal metal4 $vbe_y [expr {$vss_x - 0.5}] $a_x 0.6
    track [dict get $b_y VBE] $vbe_x [lindex [lsort -real [dict get $channel_x VBE]] 0]

    set vbe8_y [expr {$cap_y1 + 45.0}]
    lassign [pin c_hold B] b_x
    vertical VBE8 $vbe8_x [dict get $b_y VBE8] $vbe8_y
    via3 $vbe8_x [dict get $b_y VBE8]
    via3 $vbe8_x $vbe8_y
    pastrel::wire_horizontal metal4 $vbe8_y $b_x [expr {$vdd_x + 0.5}] 0.6
    track [dict get $b_y VBE8] [lindex [lsort -real [dict get $channel_x VBE8]] end] $vbe8_x

    # LABELS
    # Every net that a bench names is labelled in this cell: the channel
    # nets on their tracks, the rest on the ports of their cells.
    foreach {net levels columns} [list \
        rtop $b_y $channel_x ngate $b_y $channel_x pgate $b_y $channel_x en_b $b_y $channel_x \
        nbias $b_y $channel_x cascode $b_y $channel_x kick $b_y $channel_x pullup $b_y $channel_x] {
        set x [lindex [lsort -real [dict get $columns $net]] 0]
        mark $net metal4 $x [dict get $levels $net]
    }
    foreach {net instance port} {
        mirror_in m_block INNER_IN mirror_out m_block INNER_OUT
        ptat1 r_ptat A_1 ptat2 r_ptat A_2 ptat3 r_ptat A_3 ptat4 r_ptat A_4 ptat5 r_ptat A_5
        ptat6 r_ptat A_6 ptat7 r_ptat A_7 ptat8 r_ptat A_8 ptat9 r_ptat A_9
    } {
        mark $net metal2 {*}[pin $instance $port]
    }
    # PORTS
    # The supplies are labelled on their straps, EN and VBE8 at the right
    # edge and VBE at the left, so the abstract's pins lie on its outline.
    set en_x [lindex [lsort -real [dict get $c_x EN]] end]
    track [dict get $c_y EN] $en_x [expr {$vdd_x + 0.3}]
    set left [expr {$vss_x - 0.5}]
    set right [expr {$vdd_x + 0.5}]
    foreach {net layer x1 y x2 class use} [list \
        VDD metal1 [expr {$vdd_x - 0.5}] 0.0 $right inout power \
        VSS metal1 $left 0.0 [expr {$vss_x + 0.5}] inout ground \
        EN metal4 [expr {$right - 0.6}] [dict get $c_y EN] $right input signal \
        VBE metal4 $left $vbe_y [expr {$left + 0.6}] output signal \
        VBE8 metal4 [expr {$right - 0.6}] $vbe8_y $right output signal] {
        pastrel::rect $layer $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        pastrel::place_box $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        label $net FreeSans 0.3um 0 0 0 c $layer
        select area label
        port make
        port $net class $class
        port $net use $use
        select clear
    }
}

# MAIN

# The tests source this file for its procedures alone
if {[info exists tsense::library_only]} {
    return
}

if {[catch {
    set plan [tsense::draw]
    set routes [tsense::route $plan]
    tsense::finish $plan $routes
    select top cell
    file mkdir [file join $root build mag] [file join $root build gds]
    gds write [file join $root build gds tsense.gds]
    cd [file join $root build mag]
    save tsense
    file mkdir [file join $root build lef]
    lef write [file join $root build lef tsense.lef] -hide
} message]} {
    puts stderr "tsense: $message"
    puts stderr $errorInfo
    quit 1 -noprompt
}
quit 0 -noprompt
