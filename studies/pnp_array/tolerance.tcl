namespace eval tolerance {
    variable cells {pnp_array_n2 pnp_array_n3 pnp_array_n4 pnp_array_n5
                    pnp_array_n6 pnp_array_n7 pnp_array_n8 pnp_array_n8_small}
    variable settings {
        default {reltol=1e-3 vntol=1e-6}
        configured {reltol=1e-5 vntol=1e-8}
        tight {reltol=1e-6 vntol=1e-9}
    }
    variable limit 3.0                            ;# %, the specification's slope row
    variable agreement 0.02                       ;# share of the limit
}

# Reads the slope figures of the dvbe bench from an ngspice log, in the order
# the deck prints them, one for each cell.
proc tolerance::read_slopes {text cells} {
    set slopes {}
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line in $cells} {
            set current $line
        } elseif {[regexp {^slope_err_pct = (\S+)$} $line -> value]} {
            if {$current eq ""
                || ![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                error "slope line without a cell or a number: '$line'"
            }
            dict set slopes $current $value
            set current ""
        }
    }
    foreach cell $cells {
        if {![dict exists $slopes $cell]} {
            error "no slope for $cell in the ngspice log"
        }
    }
    return $slopes
}

# Returns the largest difference between the two runs and the cell it is on.
proc tolerance::compare {configured tight} {
    set worst -1.0
    set worst_cell ""
    dict for {cell value} $configured {
        set difference [expr {abs($value - [dict get $tight $cell])}]
        if {$difference > $worst} {
            set worst $difference
            set worst_cell $cell
        }
    }
    return [list $worst $worst_cell]
}

proc tolerance::agrees {difference} {
    variable limit
    variable agreement
    return [expr {$difference <= $agreement * $limit + 1e-12}]
}

# Copies the run folder that signoff sim left for the bench at ff, and sets
# the solver tolerances on its option line.
proc tolerance::rerun {source name options} {
    set folder build/tolerance/$name
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy $source $folder
    set handle [open $folder/run.sp]
    set deck [read $handle]
    close $handle
    if {![regsub -line {^(\.option.*) reltol=\S+ vntol=\S+(.*)$} $deck "\\1 $options\\2" deck]} {
        error "no reltol and vntol on an option line of $source/run.sp"
    }
    set handle [open $folder/run.sp w]
    puts -nonewline $handle $deck
    close $handle
    if {[catch {exec sh -c "cd $folder && ngspice -b run.sp" 2>@1} output]} {
        error "ngspice failed in $folder: [string range $output end-400 end]"
    }
    return $output
}

proc tolerance::run {} {
    variable cells
    variable settings
    variable limit
    variable agreement
    global env

    set output [exec signoff sim signoff/pnp_array.toml dvbe --corner ff 2>@1]
    if {![regexp {runs in (\S+)} $output -> runs]} {
        error "signoff sim did not say where its runs are:\n$output"
    }
    set source $runs/dvbe/ff
    set handle [open $source/run.log]
    set signed [read_slopes [read $handle] $cells]
    close $handle

    set env(OMP_NUM_THREADS) 1
    set results {}
    dict for {name options} $settings {
        dict set results $name [read_slopes [rerun $source $name $options] $cells]
    }

    lassign [compare [dict get $results configured] [dict get $results tight]] worst worst_cell
    set version [lindex [regexp -inline {ngspice-\d+} [exec ngspice -v]] 0]
    set commit [string trim [exec git rev-parse --short HEAD]]
    set verdict [expr {[agrees $worst] ? "meets" : "does not meet"}]

    set report [list \
        "Solver tolerance of the PNP array bench" \
        "=======================================" "" \
        "The dvbe bench drives 150 nA into each side of pnp_array_n2 to pnp_array_n8" \
        "and fits the slope of the VBE difference over 25 to 45 °C. Its deck and" \
        "extracted netlists at the fast corner, as ``signoff sim`` left them, were run" \
        "again in ngspice with three sets of solver tolerances: the ngspice defaults," \
        "the configured ones, and ten times tighter. Design review finding 1 asks that" \
        "the configured and the tight figures agree within [expr {round($agreement * 100)}] % of the" \
        "specification's ±[format %g $limit] % limit, that is within [format %.2f [expr {$agreement * $limit}]] percentage points." "" \
        ".. list-table:: Slope error against (k/q) ln N at ff (%)" "   :header-rows: 1" "" \
        "   * - cell" "     - signoff sim" \
        "     - reltol 1e-3, vntol 1e-6" "     - reltol 1e-5, vntol 1e-8" \
        "     - reltol 1e-6, vntol 1e-9" "     - configured minus tight"]
    foreach cell $cells {
        set configured [dict get $results configured $cell]
        set tight [dict get $results tight $cell]
        lappend report "   * - $cell" \
            [format "     - %.4f" [dict get $signed $cell]] \
            [format "     - %.4f" [dict get $results default $cell]] \
            [format "     - %.4f" $configured] [format "     - %.4f" $tight] \
            [format "     - %.5f" [expr {$configured - $tight}]]
    }
    lappend report "" \
        "The largest difference between the configured and the tight run is" \
        "[format %.5f $worst] points, on $worst_cell, which $verdict the agreement of" \
        "finding 1. The default tolerances move the figures by up to\
[format %.2f [lindex [compare [dict get $results default] [dict get $results tight]] 0]] points." "" \
        "The rerun at the configured tolerances differs from the figure in signoff's" \
        "own log of the same deck by up to\
[format %.4f [lindex [compare $signed [dict get $results configured]] 0]] points. The cause of that small" \
        "difference was not looked into, and it does not enter the comparison above," \
        "which is made between reruns alone." "" \
        "Generated by studies/pnp_array/tolerance.tcl (make tolerance) at commit" \
        "$commit with $version."
    set handle [open doc/pnp_array_tolerance.rst w]
    puts $handle [join $report \n]
    close $handle
    puts "tolerance: largest difference [format %.5f $worst] points on $worst_cell,\
$verdict [expr {round($agreement * 100)}] % of the limit"
    return [agrees $worst]
}

if {[info script] eq $::argv0} {
    if {[catch {tolerance::run} agreed]} {
        puts stderr "tolerance: $agreed"
        exit 1
    }
    exit [expr {!$agreed}]
}
