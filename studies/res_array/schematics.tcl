# The study's arrays stand past the wiring bound, which it measures, so the
# writer's bound is lifted here as soon as the writer has loaded it. The
# writer itself runs unchanged, with the cell list and folder in argv.
rename source source_file
proc source {path} {
    uplevel 1 [list source_file $path]
    if {[file tail $path] eq "wiring.tcl"} {
        proc ::wiring::check {args} {}
    }
}
source_file [file join [file dirname [info script]] .. .. schematic primitives.tcl]
