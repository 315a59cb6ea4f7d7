# Input and output units share a centroid. An odd ratio cannot put one input
# unit there, so both sides are doubled. The cascode row stands over the
# mirror row in the same order, and the mirror's gates hang on IN, so VB
# alone sets the cascode's headroom.
proc pastrel::mirror_order {ratio} {
    set input [expr {$ratio % 2 ? 2 : 1}]
    set half_input [expr {$input / 2}]
    set half_output [expr {$input * $ratio / 2}]
    set half [res_spread [dict filter [dict create A $half_input B $half_output] value {[1-9]*}]]
    set middle [expr {$input % 2 ? "A" : ""}]
    return "$half$middle[string reverse $half]"
}

proc pastrel::mirror {parameters} {
    check_keys mirror $parameters {type polarity ratio w l fingers dummies name} \
        {type polarity ratio w l}
    set checked [mos_check mirror $parameters mirror]

    set type [dict get $parameters type]
    if {$type ni {simple cascode}} {
        error "mirror: type must be simple or cascode, got '$type'"
    }
    set ratio [dict get $parameters ratio]
    if {![regexp {^[1-4]$} $ratio]} {
        error "mirror: ratio must be an integer from 1 to 4, got '$ratio'"
    }
    set order [mirror_order $ratio]

    # UNITS
    set mirror_row {}
    set cascode_row {}
    foreach side [split $order ""] {
        if {$type eq "simple"} {
            lappend mirror_row [expr {$side eq "A" ? {IN IN SOURCE} : {OUT IN SOURCE}}]
        } else {
            lappend mirror_row [expr {$side eq "A" ? {INNER_IN IN SOURCE} : {INNER_OUT IN SOURCE}}]
            lappend cascode_row [expr {$side eq "A" ? {IN VB INNER_IN} : {OUT VB INNER_OUT}}]
        }
    }

    if {$type eq "simple"} {
        set name [mos_block $checked [list $mirror_row] {IN OUT SOURCE BODY}]
    } else {
        set name [mos_block $checked [list $mirror_row $cascode_row] {IN OUT VB SOURCE BODY}]
    }
    property parameters [dict merge [dict remove $checked generator name finger_width] \
                             [dict create type $type ratio $ratio order $order]]
    select top cell
    return $name
}
