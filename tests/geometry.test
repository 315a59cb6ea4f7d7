package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require pastrel
unset -nocomplain env(GEOMETRY_CELLS)
source [file join $root check geometry.tcl]

set work [file join $root build tests geometry]
file delete -force $work
file mkdir $work

proc findings_of {path} {
    global work
    set name [file rootname [file tail $path]]
    return [dict get [geometry::check_cell $path [file join $work extract $name]] findings]
}

# Copies a built array under a new name, runs an edit on its own paint and
# saves it, then drops it from memory so that the check reads the file.
proc variant {source name edit} {
    global root work
    set path [file join $work $name.mag]
    file copy -force [file join $root build mag $source.mag] $path
    load $path
    select top cell
    edit
    eval $edit
    save
    load [file join $root build mag pnp_array_n1.mag]
    cellname delete $name
    return $path
}

proc tap_outline {source} {
    global root
    set xs {}
    set ys {}
    foreach rectangle [dict get [geometry::read_mag [file join $root build mag $source.mag]] taps] {
        lassign $rectangle x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc erase_tap {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase psubdiff
    erase psc
}

# CENTROID LIMIT

set square {u1 {0 0 1 1}}

test centroid-limit-1 {an offset of exactly 5 nm passes} {
    geometry::centroid_findings {A {1 10.0 10.0} B {8 10.005 10.0}}
} {}

test centroid-limit-2 {an offset of 6 nm in x fails, A left of B} {
    llength [geometry::centroid_findings {A {1 10.0 10.0} B {8 10.006 10.0}}]
} 1

test centroid-limit-3 {an offset of 6 nm in x fails, A right of B} {
    llength [geometry::centroid_findings {A {1 10.006 10.0} B {8 10.0 10.0}}]
} 1

test centroid-limit-4 {an offset of 6 nm in y fails, both orders} {
    list [llength [geometry::centroid_findings {A {1 10.0 10.006} B {8 10.0 10.0}}]] \
         [llength [geometry::centroid_findings {A {1 10.0 10.0} B {8 10.0 10.006}}]]
} {1 1}

test centroid-limit-5 {4 nm in x and 4 nm in y is 5.7 nm apart and fails} {
    llength [geometry::centroid_findings {A {1 10.004 10.004} B {8 10.0 10.0}}]
} 1

test centroid-sides {a missing side and a floating emitter fail} {
    list [geometry::centroid_findings {A {1 0 0} dummy {4 0 0}}] \
         [geometry::centroid_findings {A {1 0 0} B {8 0 0} none {1 3 3}}]
} {{{no unit on side B}} {{1 emitters are on no port}}}

# RING ON DRAWN RECTANGLES

set ring {{-2 -2 3 -1} {-2 2 3 3} {-2 -1 -1 2} {2 -1 3 2}}

test ring-closed {a closed ring around one cell passes} {
    geometry::ring_findings $ring $square
} {}

test ring-none {no tap fails} {
    geometry::ring_findings {} $square
} {{no guard ring tap in the top cell}}

test ring-side {a gap in one side fails} {
    geometry::ring_findings {{-2 -2 3 -1} {-2 2 3 3} {-2 -1 -1 2} {2 -1 3 0.4} {2 0.6 3 2}} $square
} {{guard ring is open: 1 device cells reach the outside}}

test ring-corner-touch {sides that meet only at a corner fail} {
    geometry::ring_findings {{-2 -2 3 -1} {-2 2 2 3} {-2 -1 -1 2} {2 -1 3 2}} $square
} {{guard ring is open: 1 device cells reach the outside}}

test ring-pieces {a stray piece of tap beside a closed ring fails} {
    geometry::ring_findings [concat $ring {{5 5 6 6}}] $square
} {{guard ring tap is in 2 pieces}}

test ring-overlap {a tap over a device cell fails} {
    geometry::ring_findings [concat $ring {{0.5 0.5 0.7 0.7}}] $square
} {{guard ring tap overlaps device cells u1} {guard ring tap is in 2 pieces}}

test ring-abutting {a tap that abuts a device cell without overlap passes} {
    geometry::ring_findings {{-2 -2 3 0} {-2 2 3 3} {-2 0 0 2} {1 0 3 2}} $square
} {}

test ring-overlap-limit {a tap 5 nm into a device cell fails} {
    geometry::ring_findings {{-2 -2 3 0.005} {-2 2 3 3} {-2 0.005 0 2} {1 0.005 3 2}} $square
} {{guard ring tap overlaps device cells u1}}

test ring-outside {a closed ring that leaves a second cell outside fails} {
    geometry::ring_findings $ring {u1 {0 0 1 1} u2 {5 0 6 1}}
} {{guard ring is open: 1 device cells reach the outside}}

test ring-outside-order {the cell left outside may come first} {
    geometry::ring_findings $ring {u2 {5 0 6 1} u1 {0 0 1 1}}
} {{guard ring is open: 1 device cells reach the outside}}

# BUILT ARRAYS

source [file join $root schematic cell_list.tcl]
foreach {cell parameters} [read_cells [file join $root cells pnp_array.txt]] {
    test clean-$cell "built $cell passes" {
        findings_of [file join $root build mag $cell.mag]
    } {}
}

# Hand calculation for N = 3: the units sit on a 6.44 um pitch with their
# centres 3.35 um in from the cell corner, and the core starts one dummy in.
# A is at core (row 0, column 1) and (row 1, column 2), that is grid (1, 2)
# and (2, 3): x = (2 + 3) / 2 * 6.44 + 3.35 = 19.45 and
# y = (1 + 2) / 2 * 6.44 + 3.35 = 13.01. B has the same centroid.
test centroid-hand-n3 {N = 3 centroids against a hand calculation} {
    set path [file join $work hand_n3.mag]
    file copy -force [file join $root build mag pnp_array_n3.mag] $path
    set result [geometry::check_cell $path [file join $work extract hand_n3]]
    set centroids [dict get $result centroids]
    set values {}
    foreach side {A B} {
        lassign [dict get $centroids $side] count x y
        lappend values $count [format %.3f $x] [format %.3f $y]
    }
    set values
} {2 19.450 13.010 6 19.450 13.010}

test ring-deleted {the N = 8 array with its ring erased fails} {
    set outline [tap_outline pnp_array_n8]
    set path [variant pnp_array_n8 ring_deleted_n8 [list erase_tap {*}$outline]]
    findings_of $path
} {{16 emitters are on no port} {no guard ring tap in the top cell}}

test ring-side-gap {the N = 8 array with a gap in its right side fails} {
    lassign [tap_outline pnp_array_n8] x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    set path [variant pnp_array_n8 ring_side_n8 \
                  [list erase_tap [expr {$x2 - 1.0}] [expr {$middle - 0.5}] \
                       [expr {$x2 + 0.5}] [expr {$middle + 0.5}]]]
    findings_of $path
} {{guard ring is open: 25 device cells reach the outside}}

test ring-corner-gap {the N = 8 array with its top right corner erased fails} {
    lassign [tap_outline pnp_array_n8] x1 y1 x2 y2
    set path [variant pnp_array_n8 ring_corner_n8 \
                  [list erase_tap [expr {$x2 - 0.6}] [expr {$y2 - 0.6}] $x2 $y2]]
    findings_of $path
} {{guard ring is open: 25 device cells reach the outside}}

# By hand: A moves from grid (2, 2) to (3, 3), at 3 * 6.44 + 3.35 = 22.67 um.
# B keeps the other eight core places, (9 * 16.23 - 22.67) / 8 = 15.425 um in
# x and y, so the centroids are 7.245 * sqrt(2) = 10.246 um apart.
test units-swapped {the N = 8 array with A swapped into a corner fails} {
    set saved $pastrel::pnp_patterns
    dict set pastrel::pnp_patterns 8 {BBB BBB BBA}
    set failed [catch {pastrel::pnp_array {n 8 name swapped_n8}} message]
    set pastrel::pnp_patterns $saved
    if {$failed} {
        error $message
    }
    set here [pwd]
    cd $work
    save swapped_n8
    cd $here
    load [file join $root build mag pnp_array_n1.mag]
    cellname delete swapped_n8
    findings_of [file join $work swapped_n8.mag]
} {{centroids differ by 10.2460 um (A at 22.6700 22.6700, B at 15.4250 15.4250)}}

# BAD INPUT

test input-missing {a missing layout file fails} -body {
    findings_of [file join $work no_such_cell.mag]
} -returnCodes error -match glob -result {no layout file *}

test input-garbled {a garbled layout file fails} -body {
    findings_of [file join $root tests cases garbled.mag]
} -returnCodes error -match glob -result {*bad rect line*}

test input-transform {a transform that is not six integers fails} -body {
    findings_of [file join $root tests cases bad_transform.mag]
} -returnCodes error -match glob -result {*bad transform line*}

test input-cut-short {a layout file cut short fails} -body {
    findings_of [file join $root tests cases cut_short.mag]
} -returnCodes error -match glob -result {*cut short}

test input-extraction-missing {a missing extraction fails} -body {
    geometry::emitter_sides [file join $work no_such_cell.ext] {}
} -returnCodes error -match glob -result {no extraction file *}

set failed $::tcltest::numTests(Failed)
cleanupTests
quit [expr {$failed > 0}] -noprompt
