# ABBA puts both sides in one row about a common centre. The cross-quad
# takes two rows, the upper mirrored, so each side also balances gradients
# across the rows.
proc pastrel::pair {parameters} {
    check_keys pair $parameters {polarity pattern w l fingers dummies name} {polarity pattern w l}
    set checked [mos_check pair $parameters pair]

    set pattern [dict get $parameters pattern]
    set first {D1 G1 SOURCE}
    set second {D2 G2 SOURCE}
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

    set name [mos_block $checked $rows {G1 G2 D1 D2 SOURCE BODY}]
    property parameters [dict merge [dict remove $checked generator name finger_width] \
                             [dict create pattern $pattern]]
    select top cell
    return $name
}
