namespace eval geometry {
    variable tolerance 0.005                                  ;# um, centroid offset
    variable tap_layers {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
    variable ports {A EA B EB dummy VSS}
}

# FILES

proc geometry::read_lines {path kind} {
    if {![file isfile $path]} {
        error "no $kind file $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# MAG FILE

# Reads the top cell's own paint on the tap layers and the placement of every
# instance. Coordinates are returned in um. Any line that is not understood
# is an error, so a damaged file never reads as a cell without a ring.
proc geometry::read_mag {path} {
    variable tap_layers
    set lines [read_lines $path layout]

    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path: not a Magic layout (first line '[lindex $lines 0]')"
    }
    set scale 0.01
    set section ""
    set taps {}
    set instances {}
    set instance ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        set where "$path:$number"
        if {$line eq "" || $line eq "magic"} {
            continue
        }
        set word [lindex [split $line] 0]
        switch -- $word {
            tech - timestamp {
                continue
            }
            magscale {
                if {![regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]
                    || $denominator == 0} {
                    error "$where: bad magscale line '$line'"
                }
                set scale [expr {0.01 * $numerator / $denominator}]
            }
            << {
                if {![regexp {^<< (\S+) >>$} $line -> section]} {
                    error "$where: bad section line '$line'"
                }
                set instance ""
            }
            rect {
                if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                    error "$where: bad rect line '$line'"
                }
                if {$section in $tap_layers} {
                    lappend taps [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                                      [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
                }
            }
            use {
                if {![regexp {^use (\S+) +(\S+)( \S+)?$} $line -> cell instance]} {
                    error "$where: bad use line '$line'"
                }
                dict set instances $instance [dict create cell $cell]
            }
            array {
                error "$where: arrayed instances are not supported"
            }
            transform {
                if {$instance eq "" || ![regexp {^transform( -?\d+){6}$} $line]} {
                    error "$where: bad transform line '$line'"
                }
                dict set instances $instance transform [lrange [split $line] 1 end]
            }
            box {
                if {$instance eq ""
                    || ![regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                    error "$where: bad box line '$line'"
                }
                dict set instances $instance box [list $x1 $y1 $x2 $y2]
            }
            rlabel - flabel - port - string {
                continue
            }
            default {
                error "$where: unparsed line '$line'"
            }
        }
    }
    if {$section ne "end"} {
        error "$path: no '<< end >>' line, the file is cut short"
    }

    # INSTANCE BOXES IN THE TOP CELL
    set boxes {}
    dict for {name fields} $instances {
        if {![dict exists $fields transform] || ![dict exists $fields box]} {
            error "$path: instance $name has no transform or box"
        }
        lassign [dict get $fields transform] a b c d e f
        lassign [dict get $fields box] x1 y1 x2 y2
        set xs {}
        set ys {}
        foreach {x y} [list $x1 $y1 $x2 $y2 $x1 $y2 $x2 $y1] {
            lappend xs [expr {($a * $x + $b * $y + $c) * $scale}]
            lappend ys [expr {($d * $x + $e * $y + $f) * $scale}]
        }
        dict set boxes $name [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                                   [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
    return [dict create taps $taps boxes $boxes]
}

# EXTRACTION

# Follows the merge lines of the top cell's extraction and returns, for each
# instance, the side its emitter is on: A (EA), B (EB), dummy (VSS) or none.
proc geometry::emitter_sides {path instances} {
    variable ports
    set lines [read_lines $path extraction]

    array set parent {}
    set number 0
    foreach line $lines {
        incr number
        if {$line eq ""} {
            continue
        }
        set word [lindex [split $line] 0]
        switch -- $word {
            timestamp - version - tech - style - scale - resistclasses - use -
            cap - parameters - attr - device - fet - equiv - killnode - resist -
            distance - subcap - antennadiff {
                continue
            }
            node - substrate - port {
                if {![regexp {^\w+ "([^"]+)"} $line -> name]} {
                    error "$path:$number: bad $word line"
                }
                if {![info exists parent($name)]} {
                    set parent($name) $name
                }
            }
            merge {
                if {![regexp {^merge "([^"]+)" "([^"]+)"} $line -> first second]} {
                    error "$path:$number: bad merge line"
                }
                foreach name [list $first $second] {
                    if {![info exists parent($name)]} {
                        set parent($name) $name
                    }
                }
                set parent([find_root parent $first]) [find_root parent $second]
            }
            default {
                error "$path:$number: unparsed line '[string range $line 0 60]'"
            }
        }
    }

    set roots {}
    foreach {side port} $ports {
        if {![info exists parent($port)]} {
            error "$path: port $port is not in the extraction"
        }
        set root [find_root parent $port]
        if {[dict exists $roots $root]} {
            error "$path: port $port is shorted to [dict get $roots $root]"
        }
        dict set roots $root $side
    }

    set sides {}
    foreach instance $instances {
        set side none
        set emitter $instance/Emitter
        if {[info exists parent($emitter)]} {
            set root [find_root parent $emitter]
            if {[dict exists $roots $root]} {
                set side [dict get $roots $root]
            }
        }
        dict set sides $instance $side
    }
    return $sides
}

proc geometry::find_root {array_name name} {
    upvar 1 $array_name parent
    while {$parent($name) ne $name} {
        set parent($name) $parent($parent($name))
        set name $parent($name)
    }
    return $name
}

# CENTROIDS

proc geometry::centroids {boxes sides} {
    set sums {}
    dict for {instance side} $sides {
        lassign [dict get $boxes $instance] x1 y1 x2 y2
        dict update sums $side entry {
            if {![info exists entry]} {
                set entry {0 0.0 0.0}
            }
            lassign $entry count sum_x sum_y
            set entry [list [incr count] [expr {$sum_x + ($x1 + $x2) / 2.0}] \
                           [expr {$sum_y + ($y1 + $y2) / 2.0}]]
        }
    }
    set result {}
    dict for {side entry} $sums {
        lassign $entry count sum_x sum_y
        dict set result $side [list $count [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
    }
    return $result
}

proc geometry::centroid_findings {centroids} {
    variable tolerance
    set findings {}
    if {[dict exists $centroids none]} {
        lappend findings "[lindex [dict get $centroids none] 0] emitters are on no port"
    }
    foreach side {A B} {
        if {![dict exists $centroids $side]} {
            lappend findings "no unit on side $side"
        }
    }
    if {[llength $findings] > 0} {
        return $findings
    }
    lassign [dict get $centroids A] count_a x_a y_a
    lassign [dict get $centroids B] count_b x_b y_b
    set offset [expr {hypot($x_a - $x_b, $y_a - $y_b)}]
    if {$offset > $tolerance + 1e-9} {
        lappend findings [format "centroids differ by %.4f um (A at %.4f %.4f, B at %.4f %.4f)" \
                              $offset $x_a $y_a $x_b $y_b]
    }
    return $findings
}

# GUARD RING

# The tap must be one piece, overlap no device cell, and cut every device cell
# off from the outside. The plane is split on every rectangle edge. The tap is
# grown across shared sides only and the outside across corners as well, so
# two pieces that touch at a corner are neither joined nor closed.
proc geometry::ring_findings {taps boxes} {
    if {[llength $taps] == 0} {
        return [list "no guard ring tap in the top cell"]
    }
    set xs {}
    set ys {}
    foreach rectangle [concat $taps [dict values $boxes]] {
        lassign $rectangle x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1.0}] {*}$xs [expr {[lindex $xs end] + 1.0}]]
    set ys [list [expr {[lindex $ys 0] - 1.0}] {*}$ys [expr {[lindex $ys end] + 1.0}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    array set tap {}
    array set device {}
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set tap($i,$j) 0
        }
    }
    foreach rectangle $taps {
        lassign [grid_span $rectangle $xs $ys] i1 j1 i2 j2
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                set tap($i,$j) 1
            }
        }
    }
    dict for {instance rectangle} $boxes {
        lassign [grid_span $rectangle $xs $ys] i1 j1 i2 j2
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                set device($i,$j) $instance
            }
        }
    }

    set findings {}
    set overlapped {}
    foreach cell [array names device] {
        if {$tap($cell)} {
            lappend overlapped $device($cell)
        }
    }
    if {[llength $overlapped] > 0} {
        lappend findings "guard ring tap overlaps device cells [lsort -unique $overlapped]"
    }

    # tap pieces
    array set seen {}
    set pieces 0
    foreach cell [array names tap] {
        if {$tap($cell) && ![info exists seen($cell)]} {
            incr pieces
            flood seen $cell tap 1 $columns $rows {1 0 -1 0 0 1 0 -1}
        }
    }
    if {$pieces != 1} {
        lappend findings "guard ring tap is in $pieces pieces"
    }

    # outside reach
    array unset seen
    array set seen {}
    flood seen 0,0 tap 0 $columns $rows {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1}
    set reached {}
    foreach cell [array names device] {
        if {[info exists seen($cell)]} {
            lappend reached $device($cell)
        }
    }
    if {[llength $reached] > 0} {
        set reached [lsort -unique $reached]
        lappend findings "guard ring is open: [llength $reached] device cells reach the outside"
    }
    return $findings
}

proc geometry::grid_span {rectangle xs ys} {
    lassign $rectangle x1 y1 x2 y2
    return [list [lsearch -exact -sorted -real $xs $x1] [lsearch -exact -sorted -real $ys $y1] \
                 [lsearch -exact -sorted -real $xs $x2] [lsearch -exact -sorted -real $ys $y2]]
}

proc geometry::flood {seen_name start tap_name wanted columns rows steps} {
    upvar 1 $seen_name seen $tap_name tap
    set stack [list $start]
    set seen($start) 1
    while {[llength $stack] > 0} {
        set cell [lindex $stack end]
        set stack [lreplace $stack[set stack {}] end end]
        lassign [split $cell ,] i j
        foreach {di dj} $steps {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} {
                continue
            }
            set next $ni,$nj
            if {![info exists seen($next)] && $tap($next) == $wanted} {
                set seen($next) 1
                lappend stack $next
            }
        }
    }
}

# ONE CELL IN MAGIC

proc geometry::check_cell {mag_path work} {
    set cell [file rootname [file tail $mag_path]]
    set layout [read_mag $mag_path]
    if {[cellname list exists $cell] ne "0"} {
        error "cell $cell is already loaded in this session"
    }
    file mkdir $work
    file delete [file join $work $cell.ext]
    load $mag_path
    select top cell
    extract path $work
    extract no all
    extract all
    set sides [emitter_sides [file join $work $cell.ext] [dict keys [dict get $layout boxes]]]

    set centroids [centroids [dict get $layout boxes] $sides]
    set findings [concat [centroid_findings $centroids] \
                      [ring_findings [dict get $layout taps] [dict get $layout boxes]]]
    return [dict create cell $cell centroids $centroids findings $findings]
}

# MAIN

if {[info exists env(GEOMETRY_CELLS)]} {
    set status 0
    set work build/geometry
    if {[info exists env(GEOMETRY_WORK)]} {
        set work $env(GEOMETRY_WORK)
    }
    if {[llength $env(GEOMETRY_CELLS)] == 0} {
        puts "geometry: FAIL: no cell given"
        set status 1
    }
    foreach path $env(GEOMETRY_CELLS) {
        set name [file rootname [file tail $path]]
        if {[catch {geometry::check_cell $path [file join $work $name]} result]} {
            puts "geometry: $name FAIL: cannot check: $result"
            set status 1
            continue
        }
        set findings [dict get $result findings]
        set summary {}
        dict for {side entry} [dict get $result centroids] {
            lassign $entry count x y
            lappend summary [format "%s %d at %.4f %.4f" $side $count $x $y]
        }
        if {[llength $findings] == 0} {
            puts "geometry: $name PASS: [join $summary {, }]; guard ring closed"
        } else {
            puts "geometry: $name FAIL: [join $findings {; }]"
            set status 1
        }
    }
    quit $status -noprompt
}
