package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require pastrel

set work [file join $root build tests res_array]
file delete -force $work
file mkdir $work

proc refused {parameters} {
    set name refused_cell
    if {![catch {dict exists $parameters name} named] && $named} {
        set name [dict get $parameters name]
    }
    set failed [catch {pastrel::res_array $parameters} message]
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
        lappend result {*}[accepted [list groups {A 1 B 2} w $w l 3.5] w]
    }
    set result
} {0.35 0.69 1.41 2.85 5.73}

# UNIT LENGTH

test refuse-length-short {a length 5 nm under the minimum is refused} {
    refused {groups {A 1 B 2} w 0.35 l 0.495 name refused_l0495}
} {1 {res_array: l must be a length of at least 0.5 um, got '0.495'} 0}

test accept-length-minimum {the minimum length is accepted} {
    accepted {groups {A 1 B 2} w 0.35 l 0.5} l
} 0.500

test refuse-length-grid {a length off the 5 nm grid is refused} {
    refused {groups {A 1 B 2} w 0.69 l 6.901 name refused_l6901}
} {1 {res_array: l must lie on the 0.005 um grid, got '6.901'} 0}

test accept-length-grid {a length on the grid is accepted} {
    accepted {groups {A 1 B 2} w 0.69 l 6.905} l
} 6.905

test refuse-length-infinite {an infinite length is refused with the generator's message} {
    refused {groups {A 1 B 2} w 0.35 l Inf name refused_l_inf}
} {1 {res_array: l must be a length of at least 0.5 um, got 'Inf'} 0}

test refuse-length-nan {a length that is not a number is refused with the generator's message} {
    refused {groups {A 1 B 2} w 0.35 l NaN name refused_l_nan}
} {1 {res_array: l must be a length of at least 0.5 um, got 'NaN'} 0}

test refuse-count-hex {a unit count in hexadecimal is refused} {
    refused {groups {A 0x2 B 2} w 0.35 l 3.5 name refused_hex}
} {1 {res_array: group A needs a positive integer unit count, got '0x2'} 0}

test refuse-length-word {a length given as a word is refused} {
    refused {groups {A 1 B 2} w 0.69 l long name refused_lword}
} {1 {res_array: l must be a length of at least 0.5 um, got 'long'} 0}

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
} {1 {res_array: unknown parameter 'ratio' (known: groups w l pattern dummies ring name)} 0}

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
} {1 {res_array: cell drawn_1to2 already exists in this session}}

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

set failed $::tcltest::numTests(Failed)
cleanupTests
quit [expr {$failed > 0}] -noprompt
