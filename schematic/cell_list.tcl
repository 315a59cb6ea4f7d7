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
            error "$path:$number: expected a cell name and key value pairs"
        }
        lappend cells [lindex $line 0] [lrange $line 1 end]
    }
    close $handle
    return $cells
}
