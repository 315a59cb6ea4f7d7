set root [file normalize [file join [file dirname [info script]] .. .. ..]]
lappend auto_path $root
package require pastrel

set status 0
if {[catch {
    set name $env(ARRAY_NAME)
    set parameters [dict replace $env(ARRAY_PARAMETERS) name $name]

    # A study below the smallest unit lowers it for its own arrays
    if {[info exists env(ARRAY_SMALLEST)]} {
        set pastrel::cap_smallest [dict create 1 $env(ARRAY_SMALLEST) 0 $env(ARRAY_SMALLEST)]
    }
    set checked [pastrel::cap_array_check $parameters]
    set plan [dict get $checked plan]
    set dummies [dict get $checked dummies]
    set sides [dict get $plan sides]
    set wires [dict get $plan wires]
    puts "weights: sides $sides"
    puts "weights: counts [dict get $plan counts]"
    puts "weights: lengths [dict get $plan lengths]"

    # The generator's own decision on the plan, which the validation counts
    if {[catch {pastrel::cap_array_balanced $checked} refusal]} {
        if {![string match "*cannot be balanced*" $refusal]} {
            error $refusal
        }
        puts "weights: decision refused"
    } else {
        puts "weights: decision accepted"
    }
    set in_use [dict get $pastrel::cap_weights $dummies]
    puts "weights: in_use [join $in_use]"

    # The cost is linear in the weights and nothing without them, so each
    # term is the cost with that weight at 1 and the rest at 0.
    set frame [pastrel::cap_array_frame [dict get $checked rows] [dict get $checked columns] \
                   [dict get $checked w] [dict get $checked l] $dummies]
    set context [dict create pattern [dict get $checked pattern] sides $sides frame $frame \
                     dummies $dummies]
    set saved $pastrel::cap_weights
    set zero {}
    foreach key [dict keys $in_use] {
        dict set zero $key 0.0
    }
    try {
        foreach key [dict keys $in_use] {
            set pastrel::cap_weights [dict create $dummies [dict replace $zero $key 1.0]]
            set cost [pastrel::cap_array_cost $wires $context]
            set term {}
            foreach group $sides {
                lappend term $group [format %.6f [dict get $cost $group]]
            }
            puts "weights: term $key $term"
        }
    } finally {
        set pastrel::cap_weights $saved
    }

    # Drawn past the generator's refusal of unbalanced plans, which the
    # validation counts apart.
    pastrel::cap_array_draw $checked
    gds write $name
    puts "weights: built $name"
} message]} {
    puts stderr "build: $message"
    set status 1
}
quit $status -noprompt
