package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require pastrel

set work [file join $root build tests res_array]
file delete -force $work
file mkdir $work

# Every refusal names the cell after the generator. The name is checked here
# and cut, so that the cases below read the rest of the message.
proc refused {parameters} {
    set name res_array
    if {![catch {dict exists $parameters name} named] && $named} {
        set name [dict get $parameters name]
    }
    set failed [catch {pastrel::res_array $parameters} message]
    set prefix "res_array: cell $name: "
    if {[string first $prefix $message] == 0} {
        set message "res_array: [string range $message [string length $prefix] end]"
    }
    return [list $failed $message [cellname list exists $name]]
}

proc accepted {parameters args} {
    set checked [pastrel::res_array_check $parameters]
    set result {}
    foreach key $args {
        lappend result [dict get $checked $key]
    }
    return $result
}

# Mean place of each group in an order string, and the centre of the row
proc centres {order} {
    set places {}
    for {set index 0} {$index < [string length $order]} {incr index} {
        dict lappend places [string index $order $index] $index
    }
    set means {}
    foreach group [lsort [dict keys $places]] {
        set indices [dict get $places $group]
        lappend means $group [expr {double([tcl::mathop::+ {*}$indices]) / [llength $indices]}]
    }
    return [list [expr {([string length $order] - 1) / 2.0}] $means]
}

# CELL NAMES

test refusal-names-cell {a refusal names the generator, the cell and the value} {
    list [catch {pastrel::res_array {groups {A 1 B 2} w 0.70 l 3.5 name res_named}} message] $message
} {1 {res_array: cell res_named: w must be one of the kit widths 0.35 0.69 1.41 2.85 5.73, got '0.70'}}

test refusal-names-default {without a name key a refusal names the default cell} {
    list [catch {pastrel::res_array {groups {A 1 B 2} w 0.35 l 0.50}} message] $message
} {1 {res_array: cell res_array: l must be a length of at least 0.51 um at w 0.35, got '0.50'}}

test refusal-names-drawing {a refusal of the drawing names its cell too} {
    list [catch {pastrel::res_array {groups {A 2 B 5} w 0.35 l 3.5 pattern centroid taps 1 name res_enclosed}} message] $message
} {1 {res_array: cell res_enclosed: junction B_3 has no way out past the jumpers at the top end}}

test naming-other {a message that does not start with the generator's name gets both in front} {
    list [catch {pastrel::naming res_array some_cell {error "no such layer"}} message] $message
} {1 {res_array: cell some_cell: no such layer}}

test naming-result {a command that succeeds returns its result} {
    pastrel::naming res_array some_cell {expr {6 * 7}}
} 42

# UNIT WIDTH

test refuse-width-070 {a width just past the 0.69 kit width is refused} {
    refused {groups {A 1 B 2} w 0.70 l 3.5 name refused_w070}
} {1 {res_array: w must be one of the kit widths 0.35 0.69 1.41 2.85 5.73, got '0.70'} 0}

test refuse-width-050 {a width between kit widths is refused} {
    refused {groups {A 1 B 2} w 0.5 l 3.5 name refused_w050}
} {1 {res_array: w must be one of the kit widths 0.35 0.69 1.41 2.85 5.73, got '0.5'} 0}

test refuse-width-word {a width given as a word is refused} {
    refused {groups {A 1 B 2} w wide l 3.5 name refused_wword}
} {1 {res_array: w must be one of the kit widths 0.35 0.69 1.41 2.85 5.73, got 'wide'} 0}

test accept-width {every kit width is accepted} {
    set result {}
    foreach w {0.35 0.69 1.41 2.85 5.73} {
        lappend result {*}[accepted [list groups {A 2 B 2} w $w l 3.5] w]
    }
    set result
} {0.35 0.69 1.41 2.85 5.73}

# UNIT LENGTH

foreach w {0.35 0.69 1.41 2.85 5.73} {
    set tag [string map {. p} $w]
    test refuse-length-short-w$tag "a length 10 nm under the shortest at w $w is refused" \
        [list refused [list groups {A 1 B 2} w $w l 0.50 name refused_l050_w$tag]] \
        [list 1 "res_array: l must be a length of at least 0.51 um at w $w, got '0.50'" 0]

    test accept-length-shortest-w$tag "the shortest length at w $w is accepted" \
        [list accepted [list groups {A 2 B 2} w $w l 0.51] l] 0.510
}

test refuse-length-kit-minimum {the kit's own minimum of 0.5 um is refused} {
    refused {groups {A 1 B 2} w 0.35 l 0.5 name refused_l05}
} {1 {res_array: l must be a length of at least 0.51 um at w 0.35, got '0.5'} 0}

test refuse-length-short-odd {a length 5 nm under the shortest is refused as short} {
    refused {groups {A 1 B 2} w 0.69 l 0.505 name refused_l0505}
} {1 {res_array: l must be a length of at least 0.51 um at w 0.69, got '0.505'} 0}

test refuse-length-grid {a length off the 5 nm grid is refused} {
    refused {groups {A 1 B 2} w 0.69 l 6.903 name refused_l6903}
} {1 {res_array: l must lie on the 0.01 um grid, got '6.903'} 0}

test refuse-length-grid-odd {a length of an odd number of 5 nm steps is refused} {
    refused {groups {A 1 B 2} w 0.69 l 6.905 name refused_l6905}
} {1 {res_array: l must lie on the 0.01 um grid, got '6.905'} 0}

test accept-length-grid {a length on the 10 nm grid is accepted} {
    accepted {groups {A 1 B 2} w 0.69 l 6.91} l
} 6.910

test refuse-length-infinite {an infinite length is refused with the generator's message} {
    refused {groups {A 1 B 2} w 0.35 l Inf name refused_l_inf}
} {1 {res_array: l must be a length of at least 0.51 um at w 0.35, got 'Inf'} 0}

test refuse-length-nan {a length that is not a number is refused with the generator's message} {
    refused {groups {A 1 B 2} w 0.35 l NaN name refused_l_nan}
} {1 {res_array: l must be a length of at least 0.51 um at w 0.35, got 'NaN'} 0}

test refuse-count-hex {a unit count in hexadecimal is refused} {
    refused {groups {A 0x2 B 2} w 0.35 l 3.5 name refused_hex}
} {1 {res_array: group A needs a positive integer unit count, got '0x2'} 0}

test refuse-length-word {a length given as a word is refused} {
    refused {groups {A 1 B 2} w 0.69 l long name refused_lword}
} {1 {res_array: l must be a length of at least 0.51 um at w 0.69, got 'long'} 0}

# UNIT COUNTS

test refuse-units-zero {a zero unit count is refused} {
    refused {groups {A 0 B 2} w 0.35 l 3.5 name refused_units0}
} {1 {res_array: group A needs a positive integer unit count, got '0'} 0}

test refuse-units-negative {a negative unit count is refused} {
    refused {groups {A 1 B -2} w 0.35 l 3.5 name refused_negative}
} {1 {res_array: group B needs a positive integer unit count, got '-2'} 0}

test refuse-units-fraction {a non-integer unit count is refused} {
    refused {groups {A 1.5 B 2} w 0.35 l 3.5 name refused_fraction}
} {1 {res_array: group A needs a positive integer unit count, got '1.5'} 0}

test accept-units-one {one unit is accepted} {
    accepted {groups {A 1} w 0.35 l 3.5} groups order
} {{A 1} A}

# GROUP LETTERS

test refuse-letter-lowercase {a lowercase group letter is refused} {
    refused {groups {a 1 B 2} w 0.35 l 3.5 name refused_lowercase}
} {1 {res_array: group 'a' must be one capital letter other than D} 0}

test refuse-letter-two {a two-letter group is refused} {
    refused {groups {AB 1 C 2} w 0.35 l 3.5 name refused_two_letters}
} {1 {res_array: group 'AB' must be one capital letter other than D} 0}

test refuse-letter-dummy {the dummy letter D is refused as a group} {
    refused {groups {A 1 D 2} w 0.35 l 3.5 name refused_dummy_letter}
} {1 {res_array: group 'D' must be one capital letter other than D} 0}

test accept-letters {the letters either side of D and the last letter are accepted} {
    accepted {groups {C 1 E 1 Z 1} w 0.35 l 3.5} order
} CEZ

test refuse-groups-none {an empty group list is refused} {
    refused {groups {} w 0.35 l 3.5 name refused_no_groups}
} {1 {res_array: groups must name each resistor with its unit count, got ''} 0}

test refuse-groups-odd {a group without a count is refused} {
    refused {groups {A 1 B} w 0.35 l 3.5 name refused_odd_groups}
} {1 {res_array: groups must name each resistor with its unit count, got 'A 1 B'} 0}

test refuse-groups-repeated {a group named twice is refused} -body {
    lreplace [refused {groups {A 1 A 2} w 0.35 l 3.5 name refused_repeated}] 1 1
} -result {1 0}

# KEYS

test refuse-key {an unknown parameter is refused} {
    refused {groups {A 1 B 2} w 0.35 l 3.5 ratio 2 name refused_key}
} {1 {res_array: unknown parameter 'ratio' (known: groups w l pattern dummies ring taps name)} 0}

test refuse-missing-w {a missing width is refused} {
    refused {groups {A 1 B 2} l 3.5 name refused_no_w}
} {1 {res_array: parameter w is required} 0}

test refuse-missing-l {a missing length is refused} {
    refused {groups {A 1 B 2} w 0.35 name refused_no_l}
} {1 {res_array: parameter l is required} 0}

test refuse-missing-groups {missing groups are refused} {
    refused {w 0.35 l 3.5 name refused_no_groups_key}
} {1 {res_array: parameter groups is required} 0}

test refuse-list {parameters that are not a dict are refused} {
    refused {groups {A 1 B 2} w}
} {1 {res_array: parameters must be a dict, got 'groups {A 1 B 2} w'} 0}

# ENDS, RING, PATTERN AND NAME

test refuse-dummies-zero {no dummies is refused} {
    refused {groups {A 1 B 2} w 0.35 l 3.5 dummies 0 name refused_dummies0}
} {1 {res_array: dummies must be at least one at each end, got '0'} 0}

test accept-dummies-one {one dummy at each end is accepted} {
    accepted {groups {A 1 B 2} w 0.35 l 3.5 dummies 1} dummies
} 1

test refuse-ring-two {a ring setting of 2 is refused} {
    refused {groups {A 1 B 2} w 0.35 l 3.5 ring 2 name refused_ring2}
} {1 {res_array: ring must be 0 or 1, got '2'} 0}

test accept-ring {ring 0 and ring 1 are accepted} {
    list {*}[accepted {groups {A 1 B 2} w 0.35 l 3.5 ring 0} ring] \
         {*}[accepted {groups {A 1 B 2} w 0.35 l 3.5 ring 1} ring]
} {0 1}

test refuse-pattern {an unknown pattern is refused} {
    refused {groups {A 1 B 2} w 0.35 l 3.5 pattern mirrored name refused_pattern}
} {1 {res_array: pattern must be interdigitated or centroid, got 'mirrored'} 0}

test refuse-name-space {a cell name with a space is refused} {
    refused {groups {A 1 B 2} w 0.35 l 3.5 name {two words}}
} {1 {res_array: bad cell name 'two words'} 0}

test refuse-name-digit {a cell name that starts with a digit is refused} {
    refused {groups {A 1 B 2} w 0.35 l 3.5 name 1to2}
} {1 {res_array: bad cell name '1to2'} 0}

test refuse-centroid-odd {a centroid with two odd groups is refused} {
    refused {groups {A 1 B 1} w 0.35 l 3.5 pattern centroid name refused_two_odd}
} {1 {res_array: a common centroid needs at most one group with an odd count, got A, B} 0}

test accept-centroid-one-odd {a centroid with one odd group is accepted} {
    accepted {groups {A 1 B 2} w 0.35 l 3.5 pattern centroid} order
} BAB

test accept-interdigitated-odd {two odd groups interdigitate} {
    accepted {groups {A 1 B 1} w 0.35 l 3.5 pattern interdigitated} order
} AB

# JUNCTION TAPS

test refuse-taps-two {a taps setting of 2 is refused} {
    refused {groups {A 3} w 0.35 l 3.5 taps 2 name refused_taps2}
} {1 {res_array: taps must be 0 or 1, got '2'} 0}

test refuse-taps-negative {a taps setting of -1 is refused} {
    refused {groups {A 3} w 0.35 l 3.5 taps -1 name refused_taps_negative}
} {1 {res_array: taps must be 0 or 1, got '-1'} 0}

test refuse-taps-word {a taps setting given as a word is refused} {
    refused {groups {A 3} w 0.35 l 3.5 taps yes name refused_taps_word}
} {1 {res_array: taps must be 0 or 1, got 'yes'} 0}

test refuse-taps-empty {an empty taps setting is refused} {
    refused {groups {A 3} w 0.35 l 3.5 taps {} name refused_taps_empty}
} {1 {res_array: taps must be 0 or 1, got ''} 0}

test accept-taps {taps 0 and taps 1 are accepted, and 0 is the default} {
    list {*}[accepted {groups {A 3} w 0.35 l 3.5 taps 0} taps] \
         {*}[accepted {groups {A 3} w 0.35 l 3.5 taps 1} taps] \
         {*}[accepted {groups {A 3} w 0.35 l 3.5} taps]
} {0 1 0}

test refuse-taps-ring0 {taps without a ring are refused} {
    refused {groups {A 3} w 0.35 l 3.5 taps 1 ring 0 name refused_taps_ring0}
} {1 {res_array: taps 1 needs ring 1, got ring 0} 0}

test accept-ring0-untapped {ring 0 without taps is accepted} {
    accepted {groups {A 3} w 0.35 l 3.5 taps 0 ring 0} taps ring
} {0 0}

# In D BABBBAB D the A jumper spans the whole top of B_3's.
test refuse-taps-enclosed {a junction under a wider jumper further out is refused} {
    refused {groups {A 2 B 5} w 0.35 l 3.5 pattern centroid taps 1 name refused_enclosed}
} {1 {res_array: junction B_3 has no way out past the jumpers at the top end} 0}

test refuse-taps-enclosed-reversed {the same row with the counts swapped is refused} {
    refused {groups {A 5 B 2} w 0.35 l 3.5 pattern centroid taps 1 name refused_enclosed_reversed}
} {1 {res_array: junction A_3 has no way out past the jumpers at the top end} 0}

test way-out-free {a track with nothing further out has its pin in the middle} {
    pastrel::res_way_out 0 1 {}
} 0.500

test way-out-spacing {a block at exactly the spacing leaves the track free, one 10 nm closer does not} {
    list [pastrel::res_way_out 0 1 {{-1 -0.30}}] [pastrel::res_way_out 0 1 {{-1 -0.29}}]
} {0.500 0.505}

test way-out-first {the first free piece of the track is taken} {
    pastrel::res_way_out 0 1 {{0.31 0.69}}
} 0.005

test way-out-none {a track under a wider block has no way out} {
    pastrel::res_way_out 0 1 {{-0.5 1.5}}
} {}

# ORDERS

foreach {groups centroid interdigitated} {
    {A 1 B 4} BBABB BBABB
    {A 4 B 1} AABAA AABAA
    {A 1 B 2} BAB   BAB
    {A 2 B 1} ABA   ABA
    {A 2 B 3} BABAB BABAB
    {A 3 B 2} ABABA ABABA
    {A 2 B 2} ABBA  ABAB
} {
    test order-[join $groups ""] "orders for groups $groups" {
        list [pastrel::res_order $groups centroid] [pastrel::res_order $groups interdigitated]
    } [list $centroid $interdigitated]
}

test order-centroid-symmetric {every centroid order is a palindrome with each group centred} {
    set result {}
    foreach groups {{A 1 B 4} {A 4 B 1} {A 1 B 2} {A 2 B 1} {A 2 B 3} {A 3 B 2}
                    {A 2 B 2} {A 2 B 4} {A 1 B 2 C 4} {A 10}} {
        set order [pastrel::res_order $groups centroid]
        lassign [centres $order] centre means
        if {$order ne [string reverse $order]} {
            lappend result "$groups: $order is not a palindrome"
        }
        dict for {group mean} $means {
            if {abs($mean - $centre) > 1e-9} {
                lappend result "$groups: $group at $mean, row centre $centre"
            }
        }
    }
    set result
} {}

test order-counts {every order holds each group's unit count} {
    set result {}
    foreach groups {{A 1 B 4} {A 4 B 1} {A 2 B 3} {A 3 B 6} {A 1 B 2 C 4}} {
        foreach pattern {centroid interdigitated} {
            set order [pastrel::res_order $groups $pattern]
            foreach {group units} $groups {
                if {[regexp -all $group $order] != $units} {
                    lappend result "$groups $pattern: $order"
                }
            }
        }
    }
    set result
} {}

# WIRING BOUND

# B's jumper spans the middle unit at the top, level 0, and A's top port
# stands one level further out.
test wiring-hand {the wiring of a 1:2 centroid at w 5.73 is its ports, jumper and track} {
    set checked [accepted {groups {A 1 B 2} w 5.73 l 8.85 pattern centroid} groups w levels level_count ports]
    lassign $checked groups w levels level_count ports
    set plan [dict create levels $levels level_count $level_count ports $ports]
    set wiring [pastrel::res_wiring $groups $w $plan bottom]
    dict map {group ohms} $wiring {format %.4f $ohms}
} [list A [format %.4f [expr {2.90 + 2.89 + 0.125 * 0.6 / 0.3}]] \
       B [format %.4f [expr {(2.90 + 2.90 + 14.78 + 0.125 * 2 * 6.23 / 0.32) / 2}]]]

proc list_cells {pattern} {
    global root
    set found {}
    foreach {cell parameters} [read_cells [file join $root cells res_array.txt]] {
        if {[string match $pattern $cell]} {
            lappend found $cell [dict remove $parameters generator]
        }
    }
    return $found
}

source [file join $root schematic cell_list.tcl]

# The schematic writer refuses the same arrays from its own copy of the
# wiring table, which must stay the generator's.
namespace eval writer {
    source [file join $::root schematic wiring.tcl]
}

test wiring-writer-table {the writer's wiring table is the generator's} {
    set differences {}
    dict for {w values} $pastrel::res_widths {
        set copy [dict get $writer::wiring::widths $w]
        foreach key {slope offset port jumper} {
            if {[dict get $values $key] ne [dict get $copy $key]} {
                lappend differences "$w $key"
            }
        }
        if {[dict get $values head_inset] != [dict get $copy inset]} {
            lappend differences "$w inset"
        }
    }
    list $differences [expr {$writer::wiring::share == $pastrel::res_wiring_share}] \
        [expr {$writer::wiring::level == $pastrel::res_level && $writer::wiring::gap == $pastrel::res_gap}] \
        [expr {$writer::wiring::sheet == $pastrel::res_sheet && $writer::wiring::track == $pastrel::res_track}]
} {{} 1 1 1}

test wiring-listed {every listed cell is within the wiring bound} {
    set refused {}
    foreach {cell parameters} [list_cells *] {
        if {[catch {pastrel::res_array_check $parameters} message]} {
            lappend refused $cell $message
        }
    }
    set refused
} {}

test wiring-bound-cells {five listed cells stand at the wiring bound} {
    llength [list_cells *_min*]
} 10

foreach {cell parameters} [list_cells *_min*] {
    set shorter [format %.2f [expr {[dict get $parameters l] - 0.01}]]
    test wiring-past-$cell "$cell 10 nm shorter is refused with the bound" \
        -body [list apply {{parameters shorter} {
            lindex [refused [dict merge $parameters [list l $shorter name refused_short]]] 1
        }} $parameters $shorter] \
        -match glob -result [format "res_array: l must be at least %.2f um at w %s for groups {%s} %s, got '%s':\
            the wiring per unit of B exceeds that of A by * ohm, over 0.25 %% of a * ohm segment at the fast corner" \
            [dict get $parameters l] [dict get $parameters w] [dict get $parameters groups] \
            [dict get $parameters pattern] $shorter]
}

test wiring-past-5p73 {the 1:2 centroid at w 5.73 10 nm short of its bound is refused, naming the groups and figures} {
    refused {groups {A 1 B 2} w 5.73 l 8.84 pattern centroid name refused_wiring}
} {1 {res_array: l must be at least 8.85 um at w 5.73 for groups {A 1 B 2} centroid, got '8.84': the wiring per unit of B exceeds that of A by 6.68 ohm, over 0.25 % of a 2671.2 ohm segment at the fast corner} 0}

test wiring-past-5p73-swapped {with the counts swapped the bound names A over B} {
    refused {groups {A 2 B 1} w 5.73 l 8.84 pattern centroid name refused_wiring_swapped}
} {1 {res_array: l must be at least 8.85 um at w 5.73 for groups {A 2 B 1} centroid, got '8.84': the wiring per unit of A exceeds that of B by 6.68 ohm, over 0.25 % of a 2671.2 ohm segment at the fast corner} 0}

test wiring-single-at-bound {a tapped string of four at w 0.69 is accepted at 7.65 um} {
    accepted {groups {A 4} w 0.69 l 7.65 taps 1} l
} 7.650

test wiring-single-past {the same string 10 nm shorter is refused against a kit segment} {
    refused {groups {A 4} w 0.69 l 7.64 taps 1 name refused_single}
} {1 {res_array: l must be at least 7.65 um at w 0.69 for groups {A 4} interdigitated, got '7.64': the wiring per unit of A exceeds that of a kit segment by 51.24 ohm, over 0.25 % of a 20481.8 ohm segment at the fast corner} 0}

test wiring-equal {two single units without jumpers are accepted at the shortest length at every width} {
    lmap w {0.35 0.69 1.41 2.85 5.73} {
        accepted [list groups {A 1 B 1} w $w l 0.51 dummies 2] l
    }
} {0.510 0.510 0.510 0.510 0.510}

# A segment of 10 um at w 5.73 is held to 299 * 10 + 28 = 3018 ohm, of which
# the share is 7.545 ohm.
test wiring-share-limit {a spread of exactly the share passes and 1 mohm more is refused} {
    list [catch {pastrel::res_wiring_bound {A 1 B 1} centroid 5.73 10.0 {{A 0.0 B 7.545}} 10}] \
        [catch {pastrel::res_wiring_bound {A 1 B 1} centroid 5.73 10.0 {{A 0.0 B 7.546}} 10}]
} {0 1}

proc wiring_refusal {estimates} {
    catch {pastrel::res_wiring_bound {A 1 B 1} centroid 5.73 0.51 $estimates 0.51} message
    regexp {per unit of ([^ ]+ exceeds that of [^ ]+ by [0-9.]+)} $message -> words
    return $words
}

test wiring-worse-estimate {the worse of two estimates is held, given in either order} {
    list [wiring_refusal {{A 1.0 B 2.0} {A 1.0 B 3.0}}] [wiring_refusal {{A 1.0 B 3.0} {A 1.0 B 2.0}}]
} {{B exceeds that of A by 2.00} {B exceeds that of A by 2.00}}

test wiring-most-and-least {the most and the least wired groups are named, in either order} {
    list [wiring_refusal {{A 3.0 B 1.0 C 2.0}}] [wiring_refusal {{C 2.0 B 1.0 A 3.0}}]
} {{A exceeds that of B by 2.00} {A exceeds that of B by 2.00}}

test wiring-garbled {a wiring that is not a resistance fails} {
    list [catch {pastrel::res_wiring_bound {A 1 B 1} centroid 5.73 10.0 {{A 1.0 B two}} 10} message] $message
} {1 {res_array: the wiring of group B must be a resistance, got 'two'}}

test wiring-negative {a negative wiring fails} {
    catch {pastrel::res_wiring_bound {A 1 B 1} centroid 5.73 10.0 {{A -1.0 B 1.0}} 10}
} 1

test wiring-missing {no estimate, or an empty one, fails} {
    list [catch {pastrel::res_wiring_bound {A 1} interdigitated 5.73 10.0 {} 10}] \
        [catch {pastrel::res_wiring_bound {A 1} interdigitated 5.73 10.0 {{}} 10}]
} {1 1}

# DRAWING

# Port commands act on the box, which a bare load leaves elsewhere.
proc open_cell {name} {
    load $name
    select top cell
}

test draw-children {a small array has its units and one dummy at each end} {
    set name [pastrel::res_array {groups {A 1 B 2} w 0.35 l 3.5 pattern centroid name drawn_1to2}]
    set children [lsort -unique [cellname list children $name]]
    list $name [llength [cellname list childinst $name]] [llength $children] \
        [string match sky130_fd_pr__res_xhigh_po_0p35_* [lindex $children 0]]
} {drawn_1to2 5 1 1}

test draw-children-two-dummies {two dummies at each end add four children} {
    set name [pastrel::res_array {groups {A 1 B 2} w 0.35 l 3.5 dummies 2 ring 0 name drawn_1to2_d2}]
    llength [cellname list childinst $name]
} 7

test draw-ports {the array has a port at each end of each group and VSS} {
    open_cell drawn_1to2
    set names {}
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        lappend names [port $index name]
    }
    set names
} {A1 A2 B1 B2 VSS}

test draw-ports-ring0 {without a ring VSS is still a port} {
    open_cell drawn_1to2_d2
    list [port first] [port last] [port 5 name]
} {1 5 VSS}

test draw-again {a second array under a name in use is refused} {
    list [catch {pastrel::res_array {groups {A 1} w 0.35 l 3.5 name drawn_1to2}} message] $message
} {1 {res_array: cell drawn_1to2: the cell already exists in this session}}

# Nets inside the cell are named by position, so they are all read as
# "inner" and counted apart.
test draw-extract {the extracted array has one segment per unit and dummy} {
    open_cell drawn_1to2
    set here [pwd]
    cd $work
    set failed [catch {
        extract all
        ext2spice lvs
        ext2spice
    } message]
    cd $here
    if {$failed} {
        error $message
    }
    set handle [open [file join $work drawn_1to2.spice]]
    set text [read $handle]
    close $handle

    set ports {}
    set segments {}
    set inner {}
    set devices {}
    set cell ""
    foreach line [split $text \n] {
        if {[string match .subckt* $line]} {
            set cell [lindex $line 1]
            if {$cell eq "drawn_1to2"} {
                set ports [lrange $line 2 end]
            }
        } elseif {[string match X* $line] && $cell eq "drawn_1to2"} {
            set nets {}
            foreach net [lrange $line 1 3] {
                if {$net ni $ports} {
                    dict set inner $net 1
                    set net inner
                }
                lappend nets $net
            }
            lappend segments [concat [lsort [lrange $nets 0 1]] [lindex $nets 2]]
        } elseif {[string match X* $line]} {
            lappend devices [lrange $line 4 end]
        }
    }
    list $ports [lsort $segments] [dict size $inner] $devices
} {{A1 A2 B1 B2 VSS} {{A1 A2 VSS} {B1 inner VSS} {B2 inner VSS} {VSS VSS VSS} {VSS VSS VSS}} 1 {{sky130_fd_pr__res_xhigh_po_0p35 l=3.5}}}

# TAPPED ARRAYS

proc port_list {name} {
    open_cell $name
    set names {}
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        lappend names $index [port $index name]
    }
    return $names
}

# Extracts a cell in the scratch directory and returns its subcircuit's
# lines.
proc extracted_lines {name} {
    global work
    open_cell $name
    set here [pwd]
    cd $work
    set failed [catch {
        extract all
        ext2spice lvs
        ext2spice
    } message]
    cd $here
    if {$failed} {
        error $message
    }
    set handle [open [file join $work $name.spice]]
    set text [read $handle]
    close $handle
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[lrange $line 0 1] eq [list .subckt $name]} {
            set inside 1
        } elseif {[string match .ends* $line]} {
            set inside 0
        }
        if {$inside} {
            lappend lines $line
        }
    }
    return $lines
}

# Follows each group's segments along the row in the extracted cell and
# returns the net at its start, at each junction and at its end. Segment
# instances are named by their column.
proc chain_nets {name} {
    set segments {}
    foreach line [lrange [extracted_lines $name] 1 end] {
        if {[regexp {^Xr_c([0-9]+) (\S+) (\S+) } $line -> column first second]} {
            dict set segments $column [list $first $second]
        }
    }
    set parameters [cellname property $name parameters]
    set row [dict get $parameters order]
    set result {}
    foreach {group units} [dict get $parameters groups] {
        set nets {}
        for {set column 0} {$column < [string length $row]} {incr column} {
            if {[string index $row $column] eq $group} {
                lappend nets [dict get $segments $column]
            }
        }
        lappend result {*}[lmap net [lindex $nets 0] {expr {$net in [lindex $nets 1] ? [continue] : $net}}]
        for {set unit 1} {$unit < $units} {incr unit} {
            lappend result {*}[lmap net [lindex $nets $unit-1] {
                expr {$net in [lindex $nets $unit] ? $net : [continue]}
            }]
        }
        lappend result {*}[lmap net [lindex $nets end] {expr {$net in [lindex $nets end-1] ? [continue] : $net}}]
    }
    return $result
}

test taps-ports {a tapped array has each group's start, junctions and end in order, then VSS} {
    pastrel::res_array {groups {A 2 B 4} w 0.35 l 3.5 pattern centroid taps 1 name tapped_2to4}
    port_list tapped_2to4
} {1 A1 2 A_1 3 A2 4 B1 5 B_1 6 B_2 7 B_3 8 B2 9 VSS}

# At the shortest length that the wiring bound takes for this string
test taps-ports-string {a tapped string of four units has three junction ports} {
    pastrel::res_array {groups {A 4} w 0.69 l 7.65 taps 1 name tapped_string}
    port_list tapped_string
} {1 A1 2 A_1 3 A_2 4 A_3 5 A2 6 VSS}

test taps-ports-untapped {the same array without taps keeps only the ends} {
    pastrel::res_array {groups {A 2 B 4} w 0.35 l 3.5 pattern centroid name untapped_2to4}
    port_list untapped_2to4
} {1 A1 2 A2 3 B1 4 B2 5 VSS}

test taps-extract {each junction port lands on the net between its two units} {
    chain_nets tapped_2to4
} {A1 A_1 A2 B1 B_1 B_2 B_3 B2}

test taps-extract-string {each junction port of a string lands on its own junction} {
    chain_nets tapped_string
} {A1 A_1 A_2 A_3 A2}

test taps-extract-ports {the tapped array's subcircuit lists the ports in the cell's order} {
    lindex [extracted_lines tapped_2to4] 0
} {.subckt tapped_2to4 A1 A_1 A2 B1 B_1 B_2 B_3 B2 VSS}

# A parent draws metal2 from each junction pin straight out past the ring,
# away from the row, and labels it outside the cell. The box reads in
# Magic's internal units, and paint goes in microns, because paint given in
# internal units lands at half scale in a cell created after the grid
# was refined.
proc reach_junctions {name} {
    set ports [port_list $name]
    pastrel::place_box 0 0 1 1
    set micron [expr {double([lindex [box values] 2])}]
    open_cell $name
    lassign [lmap value [box values] {expr {$value / $micron}}] - bottom - top

    pastrel::new_cell reach ${name}_parent
    box values 0 0 0 0
    getcell $name child 0 0 parent 0 0
    set instance [instance list self]
    set pins {}
    foreach port [dict values $ports] {
        if {![string match *_* $port]} {
            continue
        }
        findlabel $instance/$port
        lassign [lmap value [box values] {expr {$value / $micron}}] x1 y1 x2 y2
        dict set pins $port 1
        if {$y1 + $y2 > $bottom + $top} {
            pastrel::rect metal2 $x1 $y1 $x2 [expr {$top + 1}]
            pastrel::place_box $x1 [expr {$top + 1 - ($y2 - $y1)}] $x2 [expr {$top + 1}]
        } else {
            pastrel::rect metal2 $x1 [expr {$bottom - 1}] $x2 $y2
            pastrel::place_box $x1 [expr {$bottom - 1}] $x2 [expr {$bottom - 1 + ($y2 - $y1)}]
        }
        label P_$port FreeSans 0.3um 0 0 0 c metal2
    }
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]

    # the instance's nets, by the child's port names
    set text [join [extracted_lines ${name}_parent] \n]
    set line [lsearch -inline [split [regsub -all {\n\+} $text " "] \n] "X$instance *"]
    set nets {}
    foreach port [dict values $ports] net [lrange $line 1 end-1] {
        if {[dict exists $pins $port]} {
            lappend nets $port $net
        }
    }
    return [list $errors $nets]
}

test taps-reach {a parent's metal2 reaches every junction from outside the cell, clean in DRC} {
    reach_junctions tapped_2to4
} {0 {A_1 P_A_1 B_1 P_B_1 B_2 P_B_2 B_3 P_B_3}}

test taps-reach-string {a parent's metal2 reaches every junction of a string} {
    reach_junctions tapped_string
} {0 {A_1 P_A_1 A_2 P_A_2 A_3 P_A_3}}

# SHORTEST SEGMENT

# Magic's full rules on a flattened copy. Returns the style in force and
# the number of errors.
proc drc_errors {name} {
    load $name
    select top cell
    flatten ${name}_flat
    load ${name}_flat
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    return [list [drc list style] [drc list count total]]
}

# One kit segment, drawn straight from the kit's generator
proc kit_segment {name w l} {
    pastrel::new_cell test $name
    pastrel::place_box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_[string map {. p} $w] r w $w l $l guard 0
    select clear
    select top cell
    return $name
}

test kit-minimum-fails {the kit's own minimum of 0.5 um breaks Magic's rules, and 0.51 um does not} {
    list [lindex [drc_errors [kit_segment kit_l050 0.35 0.50]] 1] \
        [lindex [drc_errors [kit_segment kit_l051 0.35 0.51]] 1]
} {1 0}

test kit-odd-length {the kit draws a length of an odd number of 5 nm steps 5 nm longer} {
    extracted_lines [kit_segment kit_l0505 0.35 0.505]
    set handle [open [file join $work kit_l0505.spice]]
    set text [read $handle]
    close $handle
    regexp -all -inline {l=[0-9.]+} $text
} {l=0.51}

foreach w {0.35 0.69 1.41 2.85 5.73} {
    set name shortest_w[string map {. p} $w]
    test drc-shortest-w[string map {. p} $w] "an array with jumpers at the shortest length at w $w is clean in Magic's full rules" \
        -body [list apply {{w name} {
            pastrel::res_array [list groups {A 2 B 2} w $w l 0.51 name $name]
            drc_errors $name
        }} $w $name] -result {drc(full) 0}
}

# CELL LISTS

# Each cell of a writer case file drawn by the generator, under the line's
# name key where it has one and the cell's name otherwise. Returns 1 where
# it is refused and no cell is left, and the message without the
# generator's name and the cell's.

# A name key that differs from the cell is refused by the layout driver
# before any generator runs, so such a line goes through the driver itself.
proc built_from {path} {
    global root
    set result {}
    foreach {cell parameters} [read_cells $path] {
        if {[dict exists $parameters name] && [dict get $parameters name] ne $cell} {
            set failed [catch {
                exec env CELL=$cell CELL_LIST=$path magic -dnull -noconsole -rcfile \
                    [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc] \
                    [file join $root layout build.tcl] < /dev/null 2>@1
            } output]
            set line [lsearch -inline -glob [split $output \n] "build: *"]
            lappend result [expr {$failed && ![file exists [file join $root build mag $cell.mag]]}] \
                [regsub {^build: cell [^:]+: } $line {}]
            continue
        }
        set parameters [dict merge [list name $cell] [dict remove $parameters generator]]
        set failed [catch {pastrel::res_array $parameters} message]
        set prefix "res_array: cell $cell: "
        if {[string first $prefix $message] == 0} {
            set message [string range $message [string length $prefix] end]
        }
        lappend result [expr {$failed && [cellname list exists $cell] eq "0"}] $message
    }
    return $result
}

# The writer's message without its own prefix and the cell's name
proc written_refusal {path} {
    global root work
    catch {exec tclsh [file join $root schematic primitives.tcl] $path $work 2>@1} output
    return [regsub {^primitives: [^:]+: } [lindex [split $output \n] 0] {}]
}

set refusal_lists [lsort [glob -directory [file join $root tests cases] cells_bad_res_*.txt]]

test lists-refusals-found {the writer's refusal cases are there to read} {
    expr {[llength $refusal_lists] >= 39}
} 1

foreach path $refusal_lists {
    set list_name [file rootname [file tail $path]]
    test list-refused-$list_name "the generator refuses the cell that the writer refuses in $list_name, with the same message" \
        [list built_from $path] [list 1 [written_refusal $path]]
}

foreach list_name {cells_res_shortest cells_res_taps cells_res_bound} {
    test list-drawn-$list_name "the generator draws every cell that the writer writes from $list_name" \
        [list apply {{path} {
            lsort -unique [lmap {refused message} [built_from $path] {set refused}]
        }} [file join $root tests cases $list_name.txt]] 0
}

set failed $::tcltest::numTests(Failed)
cleanupTests
quit [expr {$failed > 0}] -noprompt
