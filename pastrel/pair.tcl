# ABBA puts both sides in one row about a common centre. The cross-quad
# takes two rows, the upper mirrored, so each side also balances gradients
# across the rows. A split source gives each side its own source net.
proc pastrel::pair {parameters} {
    return [naming pair [cell_name $parameters pair] [list pair_cell $parameters]]
}

proc pastrel::pair_cell {parameters} {
    check_keys pair $parameters {polarity pattern source w l fingers dummies name} {polarity pattern w l}
    set checked [mos_check pair $parameters pair]

    set source [mos_option $parameters source shared]
    switch -- $source {
        shared {
            set sources {SOURCE SOURCE}
            set source_ports SOURCE
        }
        split {
            set sources {S1 S2}
            set source_ports {S1 S2}
        }
        default {
            error "pair: source must be shared or split, got '$source'"
        }
    }

    set pattern [dict get $parameters pattern]
    set first [list D1 G1 [lindex $sources 0]]
    set second [list D2 G2 [lindex $sources 1]]
    switch -- $pattern {
        abba {
            set rows [list [list $first $second $second $first]]
        }
        cross_quad {
            set rows [list [list $first $second] [list $second $first]]
        }
        default {
            error "pair: pattern must be abba or cross_quad, got '$pattern'"
        }
    }

    set name [mos_block $checked $rows [concat G1 G2 D1 D2 $source_ports BODY]]
    property parameters [dict merge [dict remove $checked generator name finger_width] \
                             [dict create pattern $pattern source $source]]
    select top cell
    return $name
}
