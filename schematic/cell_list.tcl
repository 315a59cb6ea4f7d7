proc read_cells {path} {
    set cells {}
    set handle [open $path]
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count % 2 != 1} {
            close $handle
            set cell [lindex [split [string trim $line]] 0]
            error "$path:$number: cell $cell: expected key value pairs after the name, got '[string trim $line]'"
        }
        lappend cells [lindex $line 0] [lrange $line 1 end]
    }
    close $handle
    return $cells
}
