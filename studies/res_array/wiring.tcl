set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path $root
package require pastrel
source [file join $root schematic cell_list.tcl]

# The study draws arrays past the wiring bound, which it measures.
proc pastrel::res_wiring_bound {args} {}

set status 0
if {[catch {
    set folder $env(WIRING_FOLDER)
    foreach {cell parameters} [read_cells $env(WIRING_LIST)] {
        set parameters [dict merge [dict remove $parameters generator] [list name $cell]]
        set checked [pastrel::res_array_check $parameters]
        set bottom [expr {[dict get $checked taps] ? "tapped" : "bottom"}]
        set estimate [pastrel::res_wiring [dict get $checked groups] [dict get $checked w] $checked $bottom]
        set tapped [pastrel::res_wiring [dict get $checked groups] [dict get $checked w] $checked tapped]
        foreach {group units} [dict get $checked groups] {
            puts "wiring: group $cell $group units $units w [dict get $checked w] l [dict get $checked l]\
                  estimate [format %.4f [dict get $estimate $group]] tapped [format %.4f [dict get $tapped $group]]"
        }

        # Each port and jumper with its table key and the part of its wiring
        # that is not the table's
        set widths [dict get $pastrel::res_widths [dict get $checked w]]
        foreach {name item} [pastrel::res_wiring_items [dict get $checked w] $checked $bottom] {
            lassign $item kind key ohms
            puts "wiring: item $cell $name ${kind}_$key [format %.4f $ohms]\
                  [format %.4f [expr {$ohms - [dict get $widths $kind $key]}]]"
        }

        pastrel::res_array $parameters
        gds write [file join $folder $cell.gds]
        puts "wiring: built $cell"
    }
    dict for {w values} $pastrel::res_widths {
        puts "wiring: width $w slope [dict get $values slope] offset [dict get $values offset]\
              port_bottom [dict get $values port bottom] port_top [dict get $values port top]\
              jumper_bottom [dict get $values jumper bottom] jumper_top [dict get $values jumper top]\
              jumper_tapped [dict get $values jumper tapped]"
    }
    puts "wiring: share $pastrel::res_wiring_share"
} message]} {
    puts stderr "wiring: $message"
    set status 1
}
quit $status -noprompt
