set reference_current 150e-9    ;# into each side of a W3p40L3p40 array
set reference_area [expr {3.40 * 3.40}]
set boltzmann_over_q 8.617333262e-5
set sweep "dc temp 25 45 1"

source [file join [file dirname [info script]] .. .. schematic cell_list.tcl]
source [file join [file dirname [info script]] .. deck.tcl]

lassign $argv list_path output
if {$output eq ""} {
    puts stderr "usage: tclsh benches/pnp_array/dvbe.tcl CELL_LIST DECK"
    exit 2
}
if {[catch {
    set instances {}
    set measures {}
    foreach {cell parameters} [read_cells $list_path] {
        if {[dict get $parameters generator] ne "pnp_array"} {
            error "$cell: not a PNP array"
        }
        set n [dict get $parameters n]
        if {![string is integer -strict $n] || $n < 1 || $n > 8} {
            error "$cell: n must be an integer from 1 to 8, got '$n'"
        }

        # A 1:1 array has no VBE difference to measure
        if {$n == 1} {
            continue
        }

        # Every unit runs at the W3p40L3p40 unit's current density, because a
        # small unit at the large unit's current reads well above (k/q) ln N.
        set unit W3p40L3p40
        if {[dict exists $parameters unit]} {
            set unit [dict get $parameters unit]
        }
        if {![regexp {^W(\d+)p(\d+)L(\d+)p(\d+)$} $unit -> w_whole w_part l_whole l_part]} {
            error "$cell: bad unit '$unit'"
        }
        set area [expr {double("$w_whole.$w_part") * double("$l_whole.$l_part")}]
        set current [format %.6g [expr {$reference_current * $area / $reference_area}]]

        lappend instances \
            "I${cell}_a 0 ${cell}_ea $current" \
            "I${cell}_b 0 ${cell}_eb $current" \
            "X$cell ${cell}_ea ${cell}_eb 0 $cell"

        # Least-squares slope of VBE(A) - VBE(B) over the sweep
        lappend measures "echo $cell" \
            "let difference = v(${cell}_ea) - v(${cell}_eb)" \
            "let slope = mean((t - t_mean) * (difference - mean(difference))) / mean((t - t_mean) * (t - t_mean))" \
            "let slope_err_pct = 100 * (slope / ($boltzmann_over_q * ln($n)) - 1)" \
            "print slope_err_pct"
    }
    if {$measures eq {}} {
        error "no array with N of 2 or more in $list_path"
    }

    write_deck $output "pnp_array: VBE difference of the 1 and N sides at equal emitter current densities" \
        benches/pnp_array/dvbe.tcl $list_path \
        $instances [join [list $sweep {let t = "temp-sweep"} {let t_mean = mean(t)}] \n] $measures
} message]} {
    puts stderr "dvbe: $message"
    exit 1
}
