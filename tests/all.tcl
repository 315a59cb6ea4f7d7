set root [file normalize [file join [file dirname [info script]] ..]]
set rc [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).magicrc]
set logs [file join $root build tests]
file mkdir $logs

# Every test file runs in batch Magic, which the layout cases need. Magic's
# start-up banner is cut from the printed log, and argv is emptied because
# tcltest would read Magic's own options from it.
set failed {}
foreach path [lsort [glob -directory [file join $root tests] *.test]] {
    set name [file rootname [file tail $path]]
    set log [file join $logs $name.log]
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rc << "set argv {}; source $path" >& $log
    }]
    set handle [open $log]
    set text [read $handle]
    close $handle
    set start [string first "Using technology" $text]
    foreach line [split [string range $text [string first \n $text $start] end] \n] {
        if {![regexp {^(Cell |Scaled magic|Extracting |Loading |Creating new cell|No such file|exttospice finished|Diagnostic: Device bounding box)} $line]} {
            puts $line
        }
    }
    if {$status || ![regexp {Total\s+[1-9]\d*\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+0\s} $text]} {
        lappend failed $name
    }
}
if {[llength $failed] > 0} {
    puts "tests: FAIL in [join $failed {, }]"
    exit 1
}
puts "tests: all passed"
