set input_current 100e-9
set cascode_swing 1.2  ;# OUT of a cascode, from the source rail
set bias_offset 0.25   ;# VB beyond IN, towards OUT's rail
set range_points {0.3 0.6 0.9 1.2 1.5}

source [file join [file dirname [info script]] .. .. schematic cell_list.tcl]
source [file join [file dirname [info script]] .. deck.tcl]

# Each mirror takes 100 nA at IN. A simple mirror's OUT is held at IN's own
# voltage, a cascode's at a fixed voltage, and the mode picks the mirrors
# and what is printed: ratio (all, error at that point), match (the 1:1
# mirrors), headroom (the cascodes' drain-source voltages at that point, and
# the unit's gate voltage and gm/Id) or range (all, error against OUT's
# distance from the source rail).
lassign $argv list_path output mode
if {$mode eq ""} {
    set mode ratio
}
if {$output eq "" || $mode ni {ratio match headroom range}} {
    puts stderr "usage: tclsh benches/mirror/ratio.tcl CELL_LIST DECK \[ratio|match|headroom|range\]"
    exit 2
}
if {[catch {
    set instances [list "Vdd vdd 0 {vdd}"]
    set measures {}
    set sweeps {}
    foreach {cell parameters} [read_cells $list_path] {
        if {[dict get $parameters generator] ne "mirror"} {
            continue
        }
        set type [dict get $parameters type]
        set polarity [dict get $parameters polarity]
        if {$type ni {simple cascode} || $polarity ni {n p}} {
            error "$cell: bad mirror parameters"
        }

        # Outputs, each {port ratio cascoded}, and the inner nets that are
        # ports of a mirror given by unit counts
        if {[dict exists $parameters ratio]} {
            set ratio [dict get $parameters ratio]
            if {![regexp {^[1-4]$} $ratio]} {
                error "$cell: bad mirror ratio '$ratio'"
            }
            set outputs [list [list OUT $ratio [expr {$type eq "cascode"}]]]
            set inner_ports {}
        } else {
            set units [dict get $parameters units]
            set cascode_units [expr {$type eq "cascode" ? [dict get $parameters cascode_units] : {0 0 0}}]
            if {[llength $units] ni {2 3} || [llength $cascode_units] < [llength $units]} {
                error "$cell: bad unit counts '$units'"
            }
            foreach value [concat $units [lrange $cascode_units 0 [llength $units]-1]] {
                if {![regexp {^[0-9]+$} $value]} {
                    error "$cell: bad unit counts '$units'"
                }
            }
            set input [lindex $units 0]
            if {$input == 0} {
                error "$cell: bad unit counts '$units'"
            }
            set outputs {}
            set inner_ports {}
            foreach port {IN OUT OUT2} count $units cascode $cascode_units {
                if {$count eq ""} {
                    continue
                }
                if {$port ne "IN"} {
                    lappend outputs [list $port [format %g [expr {double($count) / $input}]] [expr {$cascode > 0}]]
                }
                if {$cascode > 0} {
                    lappend inner_ports INNER_$port
                }
            }
        }
        if {$mode eq "match" && ([llength $outputs] != 1 || [lindex $outputs 0 1] != 1)} {
            continue
        }

        set in ${cell}_in
        if {$polarity eq "n"} {
            set rail 0
            lappend instances "I$cell vdd $in $input_current"
            set toward +
            set held [expr {$cascode_swing}]
            set sign ""
        } else {
            set rail vdd
            lappend instances "I$cell $in 0 $input_current"
            set toward -
            set held "{vdd - $cascode_swing}"
            set sign -
        }

        # A simple output is held at IN, a cascoded one at a fixed voltage,
        # and a bare output of a cascode mirror at the input device's drain.
        # The range mode sweeps OUT instead.
        set nodes {}
        foreach driven $outputs {
            lassign $driven port ratio cascoded
            set suffix [expr {$port eq "OUT" ? "" : "_[string tolower $port]"}]
            set out ${cell}_[string tolower $port]
            set force ${cell}${suffix}_force
            if {$mode eq "range" && $port eq "OUT"} {
                set force range
            } elseif {$type eq "simple"} {
                lappend instances "E$cell$suffix $force 0 $in 0 1"
            } elseif {$cascoded} {
                lappend instances "V$out $force 0 $held"
            } else {
                lappend instances "E$cell$suffix $force 0 ${cell}_inner_in 0 1"
            }
            lappend instances "V${cell}_sense$suffix $force $out 0"
            lappend nodes $out
        }
        set nodes [linsert $nodes 0 $in]
        if {$type eq "simple"} {
            lappend instances "X$cell [join $nodes] $rail $rail $cell"
        } else {
            set inner_nodes [lmap port $inner_ports {string cat ${cell}_ [string tolower $port]}]
            lappend instances "B${cell}_vb ${cell}_vb 0 v = v($in) $toward $bias_offset" \
                "X$cell [join [concat $nodes ${cell}_vb $inner_nodes $rail $rail $cell]]"
        }

        # Mismatch statistics need one value of each name a sample
        foreach driven $outputs {
            lassign $driven port ratio
            set suffix [expr {$port eq "OUT" ? "" : "_[string tolower $port]"}]
            set current "${sign}i(V${cell}_sense$suffix)"
            set error "100 * ($current / [format %g [expr {$ratio * $input_current}]] - 1)"
            if {$mode eq "range" && $port eq "OUT"} {
                lappend sweeps [list $cell $polarity $error $type]
            } elseif {$mode eq "match"} {
                set name ${polarity}_${type}_pct
                if {[lsearch -exact $measures "print $name"] >= 0} {
                    error "$cell: a second 1:1 mirror of kind $polarity $type"
                }
                lappend measures "echo $cell" "let $name = $error" "print $name"
            } elseif {$mode eq "ratio"} {
                lappend measures [string trim "echo $cell [string map {OUT2 OUT2 OUT {}} $port]"] \
                    "let error_pct = $error" "print error_pct"
            }
        }

        # Drain-source voltage left to the mirror and cascode devices. Inner
        # nets carry no label, so a layout fault's run cannot probe them.
        if {$mode eq "headroom" && $type eq "cascode"} {
            if {$inner_ports eq {}} {
                set inner_in "v(x$cell.inner_in)"
                set inner_out "v(x$cell.inner_out)"
            } else {
                set inner_in "v(${cell}_inner_in)"
                set inner_out "v(${cell}_inner_out)"
            }
            set out ${cell}_out
            if {$polarity eq "n"} {
                set mirror_vds "min($inner_in, $inner_out)"
                set cascode_vds "min(v($in) - $inner_in, v($out) - $inner_out)"
            } else {
                set mirror_vds "min(v(vdd) - $inner_in, v(vdd) - $inner_out)"
                set cascode_vds "min($inner_in - v($in), $inner_out - v($out))"
            }
            lappend measures "echo $cell" "let mirror_vds_v = $mirror_vds" \
                "let cascode_vds_v = $cascode_vds" "print mirror_vds_v cascode_vds_v"
        }

        # Gate voltage and gm/Id of the unit at 100 nA, from the input of a
        # simple 1:2 mirror, which is one unit, swept by 20 % about its current
        if {$mode eq "headroom" && $type eq "simple" && [dict exists $parameters ratio]
            && [dict get $parameters ratio] == 2} {
            set gate [expr {$polarity eq "n" ? "v($in)" : "v(vdd) - v($in)"}]
            lappend measures "echo $cell" "let gate_v = $gate" "print gate_v"
            lappend sweeps "dc I$cell 90e-9 110e-9 20e-9" "echo $cell" \
                "let gate_sweep = $gate" \
                "let gm_over_id = ln(110 / 90) / abs(gate_sweep\[1\] - gate_sweep\[0\])" \
                "print gm_over_id"
        }
    }
    if {$mode eq "headroom"} {
        set measures [concat $measures $sweeps]
    }
    if {$mode ne "range" && $measures eq {}} {
        error "no mirror in $list_path"
    }

    # Every OUT hangs on one swept source, so one sweep serves all mirrors,
    # each read at fixed distances of OUT from its rail. A sweep a mirror
    # solved every other mirror at each of its points too.
    if {$mode eq "range"} {
        lappend instances "Vrange range 0 0"
        set analysis [list "dc Vrange 0 1.8 0.01"]
        foreach sweep $sweeps {
            lassign $sweep cell polarity error type
            lappend analysis "let error = $error" "echo $cell"
            set names {}
            foreach point $range_points {
                set at [expr {$polarity eq "n" ? $point : "[expr {1.8 - $point}]"}]
                set name error_at_[string map {. p} $point]_pct
                lappend analysis "meas dc $name find error at=$at"
                lappend names $name
            }

            # Largest error over the range, one figure of each type a mirror
            lappend analysis "let worst = abs([lindex $names 0])"
            foreach name [lrange $names 1 end] {
                lappend analysis "if abs($name) > worst" "let worst = abs($name)" "end"
            }
            lappend analysis "let ${type}_worst_pct = worst" "print ${type}_worst_pct"
        }
        set analysis [join $analysis \n]
    } else {
        set analysis op
    }

    set titles {
        ratio "mirror: output current of each mirror at 100 nA in, against its ratio"
        match "mirror: output current of each 1:1 mirror at 100 nA in"
        headroom "mirror: drain-source voltages of each cascode mirror and the unit's gate at 100 nA in"
        range "mirror: output current of each mirror against its output voltage"
    }
    write_deck $output [dict get $titles $mode] benches/mirror/ratio.tcl $list_path \
        $instances $analysis $measures
} message]} {
    puts stderr "ratio: $message"
    exit 1
}
