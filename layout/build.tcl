set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require pastrel

# Builds the cell named by CELL from its line in cells/*.txt, or in the list
# CELL_LIST names, into build/mag and build/gds.
set status 0
if {[catch {
    set cell $env(CELL)
    if {[info exists env(CELL_LIST)]} {
        set lists [list $env(CELL_LIST)]
    } else {
        set lists [lsort [glob -directory [file join $root cells] *.txt]]
    }
    set found {}
    foreach list_path $lists {
        set handle [open $list_path]
        foreach line [split [read $handle] \n] {
            if {![regexp {^\s*(#|$)} $line] && [lindex $line 0] eq $cell} {
                if {$found ne {}} {
                    error "cell $cell is listed twice"
                }
                set found [lrange $line 1 end]
            }
        }
        close $handle
    }
    if {$found eq {}} {
        error "cell $cell is in no list under cells/"
    }
    if {[catch {dict size $found}] || [llength $found] % 2} {
        error "cell $cell: its line must hold key value pairs, got '$found'"
    }
    if {![dict exists $found generator]} {
        error "cell $cell names no generator"
    }
    set generator [dict get $found generator]
    if {$generator ni {pnp_array res_array cap_array device mirror pair}} {
        error "cell $cell names an unknown generator '$generator'"
    }
    if {[dict exists $found name] && [dict get $found name] ne $cell} {
        error "cell $cell: a name key must repeat the cell's own name, got '[dict get $found name]'"
    }
    set parameters [dict remove $found generator]
    dict set parameters name $cell

    set built [pastrel::$generator $parameters]

    file mkdir [file join $root build mag] [file join $root build gds]
    gds write [file join $root build gds $built.gds]
    cd [file join $root build mag]
    save $built
} message]} {
    puts stderr "build: $message"
    set status 1
}
quit $status -noprompt
