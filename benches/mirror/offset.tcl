set tail_current 200e-9
set sweep_half 0.2   ;# wide enough for the smallest pair, whose sigma is about 24 mV
set sweep_step 0.0005

# Common-mode gate and held drain voltages, from the source rail's side
set levels {
    n {common 0.9 drain 0.9}
    p {common 0.6 drain 0.3}
}

source [file join [file dirname [info script]] .. .. schematic cell_list.tcl]
source [file join [file dirname [info script]] .. deck.tcl]

# Each pair's tail carries 200 nA and both drains are held at one voltage.
# G2 is swept about G1, and the offset is G2 - G1 where the drain currents
# are equal. Each pair prints under its own name, because mismatch
# statistics need one value of each name a sample.
lassign $argv list_path output
if {$output eq ""} {
    puts stderr "usage: tclsh benches/mirror/offset.tcl CELL_LIST DECK"
    exit 2
}
if {[catch {
    set instances [list "Vdd vdd 0 {vdd}"]
    set analysis {}
    foreach {cell parameters} [read_cells $list_path] {
        if {[dict get $parameters generator] ne "pair"} {
            continue
        }
        set polarity [dict get $parameters polarity]
        if {![dict exists $levels $polarity]} {
            error "$cell: bad polarity '$polarity'"
        }
        set source shared
        if {[dict exists $parameters source]} {
            set source [dict get $parameters source]
        }

        # A split pair's sources are joined at the tail
        switch -- $source {
            shared {set sources ${cell}_source}
            split {set sources [list ${cell}_source ${cell}_source]}
            default {error "$cell: bad source '$source'"}
        }
        set common [dict get $levels $polarity common]
        set drain [dict get $levels $polarity drain]
        if {$polarity eq "n"} {
            set body 0
            lappend instances "I${cell}_tail ${cell}_source 0 $tail_current"
        } else {
            set body vdd
            lappend instances "I${cell}_tail vdd ${cell}_source $tail_current"
        }
        lappend instances \
            "V${cell}_g1 ${cell}_g1 0 $common" \
            "V${cell}_g2 ${cell}_g2 step $common" \
            "V${cell}_d1 ${cell}_d1 0 $drain" \
            "V${cell}_d2 ${cell}_d2 0 $drain" \
            "X$cell ${cell}_g1 ${cell}_g2 ${cell}_d1 ${cell}_d2 [join $sources] $body $cell"
        lappend analysis \
            "let difference = i(V${cell}_d1) - i(V${cell}_d2)" \
            "meas dc balance find v(${cell}_g2) when difference=0" \
            "echo $cell" \
            "let ${cell}_mv = 1000 * (balance - $common)" \
            "print ${cell}_mv"
    }
    if {$analysis eq {}} {
        error "no pair in $list_path"
    }

    # Every G2 sits on one swept step above its own G1, so one sweep serves
    # all pairs
    lappend instances "Vstep step 0 0"
    set analysis [linsert $analysis 0 \
        "dc Vstep [format %.4f [expr {-$sweep_half}]] [format %.4f $sweep_half] $sweep_step"]
    write_deck $output "mirror: input offset of each differential pair at 100 nA a side" \
        benches/mirror/offset.tcl $list_path $instances [join $analysis \n] {}
} message]} {
    puts stderr "offset: $message"
    exit 1
}
