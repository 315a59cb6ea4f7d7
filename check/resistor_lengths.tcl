source [file join [file dirname [info script]] .. schematic cell_list.tcl]

namespace eval lengths {
    # Half the layout grid: a drawn length differs from its parameter by at
    # least one grid step.
    variable tolerance 0.0025
    variable widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
}

# READER

# Returns the ports and the resistor segments of an extracted netlist, with
# the nets that wires join already merged. Any line that is not a port list,
# a wire, a capacitance or a kit resistor fails.
proc lengths::read_netlist {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text [regsub -all {\n\+} $text " "]

    set ports {}
    set segments {}
    set joined {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*" || [string match -nocase .ends* $line]} {
            continue
        }
        if {[string match -nocase .subckt* $line]} {
            set ports [lrange $line 2 end]
            continue
        }
        switch -regexp -matchvar match -- $line {
            {^[Rr]\S*\s+(\S+)\s+(\S+)\s+[-+0-9.eE]+\S*$} {
                lappend joined [lindex $match 1] [lindex $match 2]
            }
            {^[Cc]\S*\s+\S+\s+\S+\s+[-+0-9.eE]+\S*$} {
            }
            {^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_xhigh_po_(\S+)\s+l=([0-9.]+)$} {
                lassign $match -> first second body suffix length
                lappend segments [list $first $second $body $suffix $length]
            }
            default {
                error "$path:$number: unparsed line '$line'"
            }
        }
    }
    if {$ports eq {}} {
        error "$path: no .subckt line"
    }

    # Union of the nets that wires join
    set parent {}
    foreach {first second} $joined {
        set first [root $parent $first]
        set second [root $parent $second]
        if {$first ne $second} {
            dict set parent $first $second
        }
    }
    set merged {}
    foreach segment $segments {
        lassign $segment first second body suffix length
        lappend merged [list [root $parent $first] [root $parent $second] \
                            [root $parent $body] $suffix $length]
    }
    set port_nets {}
    foreach port $ports {
        dict set port_nets $port [root $parent $port]
    }
    return [dict create ports $port_nets segments $merged]
}

proc lengths::root {parent net} {
    while {[dict exists $parent $net]} {
        set net [dict get $parent $net]
    }
    return $net
}

# CHECK

# Returns a list of findings for one cell, empty when every resistor has
# its units in one series chain of the drawn length, every dummy is on VSS
# and, with taps, each junction port on its own junction.
proc lengths::check_cell {cell parameters netlist} {
    variable tolerance
    variable widths
    set findings {}
    set w [format %.2f [dict get $parameters w]]
    if {![dict exists $widths $w]} {
        return [list "unknown width $w"]
    }
    set suffix [dict get $widths $w]
    set l [dict get $parameters l]
    set dummies [expr {[dict exists $parameters dummies] ? [dict get $parameters dummies] : 1}]
    set taps [expr {[dict exists $parameters taps] ? [dict get $parameters taps] : 0}]
    if {$taps ni {0 1}} {
        return [list "taps must be 0 or 1, got '$taps'"]
    }
    set ports [dict get $netlist ports]
    if {![dict exists $ports VSS]} {
        return [list "no VSS port"]
    }
    set vss [dict get $ports VSS]

    # no port the cell lacks
    set known [list VSS]
    foreach {group units} [dict get $parameters groups] {
        lappend known ${group}1 ${group}2
        for {set unit 1} {$taps && $unit < $units} {incr unit} {
            lappend known ${group}_$unit
        }
    }
    foreach port [dict keys $ports] {
        if {$port ni $known} {
            lappend findings "a port $port that the cell does not have"
        }
    }

    # every port on a net of its own
    set owners {}
    dict for {port net} $ports {
        dict lappend owners $net $port
    }
    dict for {net names} $owners {
        if {[llength $names] > 1} {
            lappend findings "ports [join $names { and }] are shorted"
        }
    }

    # Without a ring the bodies sit on the untied substrate.
    set ring [expr {[dict exists $parameters ring] ? [dict get $parameters ring] : 1}]
    set bodies {}
    set free {}
    set dummy_count 0
    foreach segment [dict get $netlist segments] {
        lassign $segment first second body segment_suffix length
        if {$segment_suffix ne $suffix} {
            lappend findings "a segment of res_xhigh_po_$segment_suffix where the cell has w = $w"
        }
        if {$ring && $body ne $vss} {
            lappend findings "a segment body off VSS"
        }
        dict set bodies $body 1
        if {abs($length - $l) > $tolerance} {
            lappend findings "a segment is $length um long, not $l"
        }
        if {$first eq $vss && $second eq $vss} {
            incr dummy_count
        } else {
            lappend free $segment
        }
    }
    if {[dict size $bodies] > 1} {
        lappend findings "segment bodies on [dict size $bodies] nets"
    }
    if {$dummy_count != 2 * $dummies} {
        lappend findings "$dummy_count dummies where the cell has [expr {2 * $dummies}]"
    }

    foreach {group units} [dict get $parameters groups] {
        if {![dict exists $ports ${group}1] || ![dict exists $ports ${group}2]} {
            lappend findings "no ports ${group}1 and ${group}2"
            continue
        }
        set net [dict get $ports ${group}1]
        set target [dict get $ports ${group}2]
        set total 0.0
        set count 0
        set junctions {}
        while {$net ne $target} {
            set next {}
            set index 0
            foreach segment $free {
                lassign $segment first second
                if {$first eq $net || $second eq $net} {
                    lappend next $index
                }
                incr index
            }
            if {[llength $next] != 1} {
                lappend findings "$group is not one series chain ([llength $next] segments at one node)"
                break
            }
            set index [lindex $next 0]
            lassign [lindex $free $index] first second - - length
            set free [lreplace $free $index $index]
            set net [expr {$first eq $net ? $second : $first}]
            set total [expr {$total + $length}]
            incr count
            lappend junctions $net
        }
        set expected [expr {$units * $l}]
        if {$count != $units} {
            lappend findings "$group has $count segments, not $units"
        }
        if {abs($total - $expected) > $tolerance} {
            lappend findings [format "%s is %.3f um long, not %.3f" $group $total $expected]
        }

        # junction ports, in the order of the chain
        if {[lindex $junctions end] eq $target} {
            set junctions [lrange $junctions 0 end-1]
        }
        for {set unit 1} {$taps && $unit < $units} {incr unit} {
            set port ${group}_$unit
            if {![dict exists $ports $port]} {
                lappend findings "no port $port"
                continue
            }
            set place [lsearch -exact $junctions [dict get $ports $port]]
            if {$place < 0} {
                lappend findings "$port is on no junction of $group"
            } elseif {$place != $unit - 1} {
                lappend findings "$port is on the junction after unit [expr {$place + 1}], not $unit"
            }
        }
    }
    if {[llength $free] > 0} {
        lappend findings "[llength $free] segments in no resistor"
    }
    return $findings
}

# MAIN

# Checks every resistor array of a cell list against the netlists that
# `signoff extract` wrote.
proc lengths::main {list_path netlist_directory} {
    set failed 0
    set checked 0
    foreach {cell parameters} [read_cells $list_path] {
        if {[dict get $parameters generator] ne "res_array"} {
            continue
        }
        set path [file join $netlist_directory $cell.spice]
        if {[catch {read_netlist $path} netlist]} {
            puts "resistor_lengths: $cell FAIL: $netlist"
            incr failed
            continue
        }
        set findings [check_cell $cell $parameters $netlist]
        if {[llength $findings] > 0} {
            puts "resistor_lengths: $cell FAIL: [join $findings {; }]"
            incr failed
        } else {
            puts "resistor_lengths: $cell PASS"
        }
        incr checked
    }
    if {$checked == 0 && $failed == 0} {
        puts "resistor_lengths: FAIL: no resistor array in $list_path"
        return 1
    }
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv list_path netlist_directory
    if {$netlist_directory eq ""} {
        puts stderr "usage: tclsh check/resistor_lengths.tcl CELL_LIST NETLIST_DIRECTORY"
        exit 2
    }
    if {[catch {lengths::main $list_path $netlist_directory} status]} {
        puts "resistor_lengths: FAIL: $status"
        exit 1
    }
    exit $status
}
