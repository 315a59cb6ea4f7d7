package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require pastrel

set work [file join $root build tests mos]
file delete -force $work
file mkdir $work

# Each case changes a few keys of a small legal cell of its generator.
set base {
    device {polarity n w 2 l 0.5}
    mirror {type simple polarity n ratio 2 w 2 l 0.5}
    pair {polarity n pattern abba w 2 l 0.5}
}

# Every refusal names the cell after the generator. The name is checked here
# and cut, so that the cases below read the rest of the message.
proc refusal {generator parameters name} {
    set failed [catch {pastrel::$generator $parameters} message]
    set prefix "$generator: cell $name: "
    if {[string first $prefix $message] == 0} {
        set message "$generator: [string range $message [string length $prefix] end]"
    }
    return [list $failed $message [cellname list exists $name]]
}

proc refused {generator label changes} {
    global base
    set parameters [dict merge [dict get $base $generator] \
                        [list name refused_${generator}_[string map {- _} $label]] $changes]
    return [refusal $generator $parameters [dict get $parameters name]]
}

# Draws the cell and returns the given keys of the parameters it records
proc accepted {generator label changes args} {
    global base
    set name accepted_${generator}_[string map {- _} $label]
    pastrel::$generator [dict merge [dict get $base $generator] [list name $name] $changes]
    set recorded [cellname property $name parameters]
    return [lmap key $args {dict get $recorded $key}]
}

# CELL NAMES

foreach {generator parameters message} {
    device {polarity n w 0.41 l 0.5 name device_named}
        {device: cell device_named: each finger must be at least 0.42 um wide, got w 0.41 over 1 fingers}
    mirror {type simple polarity n ratio 5 w 2 l 0.5 name mirror_named}
        {mirror: cell mirror_named: ratio must be an integer from 1 to 4, got '5'}
    pair {polarity n pattern abab w 2 l 0.5 name pair_named}
        {pair: cell pair_named: pattern must be abba or cross_quad, got 'abab'}
    pair {polarity n pattern abba w 2 l 0.14}
        {pair: cell pair: l must be at least 0.15 um, got '0.14'}
} {
    test refusal-names-[dict get [dict merge {name default} $parameters] name] \
        "a $generator refusal names the generator, the cell and the value" \
        [list apply {{generator parameters} {
            list [catch {pastrel::$generator $parameters} message] $message
        }} $generator $parameters] [list 1 $message]
}

# SHARED LIMITS

foreach {label about changes message} {
    width-short {a finger 0.01 um under the kit minimum width}
        {w 0.41}
        {each finger must be at least 0.42 um wide, got w 0.41 over 1 fingers}
    finger-width-short {two fingers of 0.415 um}
        {w 0.83 fingers 2}
        {each finger must be at least 0.42 um wide, got w 0.83 over 2 fingers}
    length-short {a length 0.01 um under the kit minimum}
        {l 0.14}
        {l must be at least 0.15 um, got '0.14'}
    width-grid {a width 5 nm off the grid}
        {w 0.425}
        {each finger's width must lie on the 0.01 um grid, got w 0.425 over 1 fingers}
    width-grid-wide {a wider width 5 nm off the grid}
        {w 1.005}
        {each finger's width must lie on the 0.01 um grid, got w 1.005 over 1 fingers}
    finger-width-grid {three fingers of two thirds of a micron}
        {w 2 fingers 3}
        {each finger's width must lie on the 0.01 um grid, got w 2 over 3 fingers}
    length-grid {a length 5 nm off the grid}
        {l 1.005}
        {l must lie on the 0.01 um grid, got '1.005'}
    width-word {a width given as a word}
        {w wide}
        {w must be a length in um up to 100, got 'wide'}
    width-large {a width 0.01 um over the largest}
        {w 100.01 fingers 6}
        {w must be a length in um up to 100, got '100.01'}
    finger-width-large {one finger 0.01 um wider than the widest}
        {w 20.01}
        {each finger may be at most 20 um wide, got w 20.01 over 1 fingers}
    length-large {a length 0.01 um over the largest}
        {l 100.01}
        {l must be a length in um up to 100, got '100.01'}
    fingers-zero {no fingers}
        {fingers 0}
        {fingers must be an integer from 1 to 16, got '0'}
    fingers-seventeen {seventeen fingers of the minimum width}
        {w 7.14 fingers 17}
        {fingers must be an integer from 1 to 16, got '17'}
    fingers-word {fingers given as a word}
        {fingers two}
        {fingers must be an integer from 1 to 16, got 'two'}
    fingers-length-short {two fingers 0.01 um shorter than the staggered-contact limit}
        {fingers 2 l 0.25}
        {more than one finger needs l of at least 0.26 um, got '0.25'}
    dummies-zero {no dummies}
        {dummies 0}
        {dummies must be from 1 to 4 at each end, got '0'}
    dummies-five {five dummies at each end}
        {dummies 5}
        {dummies must be from 1 to 4 at each end, got '5'}
    polarity-letter {polarity x}
        {polarity x}
        {polarity must be n or p, got 'x'}
    polarity-word {polarity nmos}
        {polarity nmos}
        {polarity must be n or p, got 'nmos'}
    name-space {a cell name with a space}
        {name {two words}}
        {bad cell name 'two words'}
    name-digit {a cell name that starts with a digit}
        {name 1to4}
        {bad cell name '1to4'}
    width-point-first {a width with no digit before its point}
        {w .5}
        {w must be a length in um up to 100, got '.5'}
    length-signed {a length with a sign}
        {l +1}
        {l must be a length in um up to 100, got '+1'}
} {
    foreach generator {device mirror pair} {
        test refuse-$generator-$label "$generator refuses $about and makes no cell" \
            [list refused $generator $label $changes] [list 1 "$generator: $message" 0]
    }
}

foreach {label about changes keys values} {
    width-minimum {a finger of exactly the kit minimum width}
        {w 0.42} w 0.42
    finger-width-minimum {two fingers of exactly the kit minimum width}
        {w 0.84 fingers 2} {w fingers} {0.84 2}
    length-minimum {the kit minimum length}
        {l 0.15} l 0.15
    width-grid {a width on the grid}
        {w 0.43} w 0.43
    finger-width-grid {three fingers on the grid}
        {w 2.01 fingers 3} {w fingers} {2.01 3}
    length-grid {a length on the grid}
        {l 1.01} l 1.01
    width-maximum {the largest width, in five fingers of the widest}
        {w 100 fingers 5} {w fingers} {100.00 5}
    finger-width-maximum {one finger of the widest}
        {w 20} w 20.00
    width-leading-zero {a width with a leading zero, read as a decimal}
        {w 010} w 10.00
    length-leading-zero {a length with leading zeros, read as a decimal}
        {l 008} l 8.00
    length-maximum {the largest length}
        {l 100} l 100.00
    fingers-one {one finger}
        {fingers 1} fingers 1
    fingers-sixteen {sixteen fingers of the minimum width}
        {w 6.72 fingers 16} fingers 16
    fingers-length-minimum {two fingers at the staggered-contact limit}
        {fingers 2 l 0.26} {fingers l} {2 0.26}
    dummies-one {one dummy at each end}
        {dummies 1} dummies 1
    dummies-four {four dummies at each end}
        {dummies 4} dummies 4
    polarity-p {polarity p}
        {polarity p} polarity p
    width-trailing-point {a width and a length that end in a point}
        {w 2. l 1.} {w l} {2.00 1.00}
} {
    foreach generator {device mirror pair} {
        test accept-$generator-$label "$generator accepts $about" \
            [list accepted $generator $label $changes {*}$keys] $values
    }
}

# MIRROR RATIO AND TYPE

foreach {label value} {zero 0 five 5 fraction 2.5 word two} {
    test refuse-mirror-ratio-$label "mirror refuses ratio '$value' and makes no cell" \
        [list refused mirror ratio-$label [list ratio $value]] \
        [list 1 "mirror: ratio must be an integer from 1 to 4, got '$value'" 0]
}

test accept-mirror-ratio-one {mirror accepts ratio 1} {
    accepted mirror ratio-one {ratio 1} ratio
} 1

test accept-mirror-ratio-four {mirror accepts ratio 4} {
    accepted mirror ratio-four {ratio 4} ratio
} 4

test refuse-mirror-type {mirror refuses an unknown type and makes no cell} {
    refused mirror type-unknown {type wilson}
} {1 {mirror: type must be simple or cascode, got 'wilson'} 0}

test accept-mirror-cascode {mirror accepts the cascode type} {
    accepted mirror cascode {type cascode} type
} cascode

# MIRROR UNIT COUNTS

foreach {label about changes message} {
    units-one {one unit count}
        {ratio {} units 4}
        {units must list 2 or 3 unit counts (IN, OUT, OUT2), got '4'}
    units-four {four unit counts}
        {ratio {} units {2 2 2 2}}
        {units must list 2 or 3 unit counts (IN, OUT, OUT2), got '2 2 2 2'}
    units-zero {an output of no units}
        {ratio {} units {2 0}}
        {each unit count must be an integer from 1 to 48, got '0' in '2 0'}
    units-large {a device one unit over the largest}
        {ratio {} units {2 49}}
        {each unit count must be an integer from 1 to 48, got '49' in '2 49'}
    units-word {a unit count given as a word}
        {ratio {} units {2 four}}
        {each unit count must be an integer from 1 to 48, got 'four' in '2 four'}
    units-odd {two devices of odd unit counts}
        {ratio {} units {3 5}}
        {a common centroid takes at most one odd unit count in a row, got A, B odd}
    units-simple-cascode {cascode counts on a simple mirror}
        {ratio {} units {2 2} cascode_units {2 2}}
        {a simple mirror takes no cascode_units, got '2 2'}
    cascode-missing {a cascode mirror by units without cascode counts}
        {ratio {} type cascode units {2 2}}
        {a cascode mirror with units needs cascode_units}
    cascode-short {fewer cascode counts than devices}
        {ratio {} type cascode units {4 4 2} cascode_units {2 2}}
        {cascode_units must list 3 counts, one for each device, got '2 2'}
    cascode-large {a cascode one unit over the largest}
        {ratio {} type cascode units {2 2} cascode_units {2 49}}
        {each cascode unit count must be an integer from 0 to 48, got '49' in '2 49'}
    cascode-negative {a negative cascode count}
        {ratio {} type cascode units {2 2} cascode_units {2 -1}}
        {each cascode unit count must be an integer from 0 to 48, got '-1' in '2 -1'}
    cascode-input-bare {an input without a cascode}
        {ratio {} type cascode units {2 2} cascode_units {0 2}}
        {the input's gates hang on its cascode, so IN needs at least one cascode unit, got '0 2'}
    cascode-odd {two odd cascode counts}
        {ratio {} type cascode units {2 2} cascode_units {1 3}}
        {a common centroid takes at most one odd unit count in a row, got A, B odd}
    cascode-with-ratio {cascode counts with a ratio}
        {type cascode cascode_units {2 2}}
        {cascode_units goes with units, not with ratio}
} {
    set changes [dict merge {type simple} $changes]
    if {[dict exists $changes ratio] && [dict get $changes ratio] eq ""} {
        set changes [dict remove $changes ratio]
        set parameters [dict merge [dict remove [dict get $base mirror] ratio] \
                            [list name refused_mirror_[string map {- _} $label]] $changes]
    } else {
        set parameters [dict merge [dict get $base mirror] \
                            [list name refused_mirror_[string map {- _} $label]] $changes]
    }
    test refuse-mirror-$label "mirror refuses $about and makes no cell" \
        [list refusal mirror $parameters [dict get $parameters name]] [list 1 "mirror: $message" 0]
}

test refuse-mirror-units-garbled {mirror refuses unit counts with an open brace and makes no cell} {
    refusal mirror [list type simple polarity n units "2 \{4" w 2 l 0.5 name refused_mirror_garbled] \
        refused_mirror_garbled
} [list 1 "mirror: units must list 2 or 3 unit counts (IN, OUT, OUT2), got '2 \{4'" 0]

proc accepted_units {label changes args} {
    global base
    set name accepted_mirror_[string map {- _} $label]
    pastrel::mirror [dict merge [dict remove [dict get $base mirror] ratio] [list name $name] $changes]
    set recorded [cellname property $name parameters]
    return [lmap key $args {dict get $recorded $key}]
}

test accept-mirror-units-least {mirror accepts one unit a side} {
    accepted_units units-least {units {1 2}} units order
} {{1 2} BAB}

test accept-mirror-units-most {mirror accepts the largest count on every device} {
    accepted_units units-most {units {48 48 48} w 0.42} units
} {{48 48 48}}

test accept-mirror-units-one-odd {mirror puts the one odd count in the middle} {
    accepted_units units-one-odd {units {2 4 1}} order
} {BABCBAB}

test accept-mirror-cascode-bare-output {mirror accepts an output without a cascode} {
    accepted_units cascode-bare {type cascode units {4 4 2} cascode_units {2 2 0}} cascode_units cascode_order
} {{2 2 0} ABBA}

# Mean place of each group in an order, and the middle of the row
proc centres {order} {
    set places {}
    for {set index 0} {$index < [string length $order]} {incr index} {
        dict lappend places [string index $order $index] $index
    }
    set result {}
    foreach group [lsort [dict keys $places]] {
        set indices [dict get $places $group]
        lappend result $group [llength $indices] \
            [expr {double([tcl::mathop::+ {*}$indices]) / [llength $indices]}]
    }
    lappend result [expr {([string length $order] - 1) / 2.0}]
    return $result
}

test order-front-end-block {the front end's 24 + 24 + 6 units all sit on the row's centre} {
    centres [pastrel::centroid_order mirror {A 24 B 24 C 6}]
} {A 24 26.5 B 24 26.5 C 6 26.5 26.5}

test order-front-end-cascodes {the front end's 10 + 10 cascodes sit on their row's centre} {
    centres [pastrel::centroid_order mirror {A 10 B 10}]
} {A 10 9.5 B 10 9.5 9.5}

test order-odd-either-order {one odd count takes the middle whichever group it is} {
    list [centres [pastrel::centroid_order mirror {A 3 B 2}]] [centres [pastrel::centroid_order mirror {A 2 B 3}]]
} {{A 3 2.0 B 2 2.0 2.0} {A 2 2.0 B 3 2.0 2.0}}

# PAIR PATTERN AND SOURCE

test refuse-pair-pattern {pair refuses an unknown pattern and makes no cell} {
    refused pair pattern-unknown {pattern abab}
} {1 {pair: pattern must be abba or cross_quad, got 'abab'} 0}

test accept-pair-cross-quad {pair accepts the cross-quad pattern} {
    accepted pair cross-quad {pattern cross_quad} pattern
} cross_quad

foreach {label value} {word both empty {} capital Split} {
    test refuse-pair-source-$label "pair refuses source '$value' and makes no cell" \
        [list refused pair source-$label [list source $value]] \
        [list 1 "pair: source must be shared or split, got '$value'" 0]
}

test accept-pair-source {pair records a shared source unless told to split it} {
    list {*}[accepted pair source-default {} source] {*}[accepted pair source-split {source split} source]
} {shared split}

# KEYS

test refuse-device-key {device refuses an unknown key} {
    refusal device {polarity n w 2 l 0.5 ratio 2 name refused_device_key} refused_device_key
} {1 {device: unknown parameter 'ratio' (known: polarity w l fingers dummies name)} 0}

test refuse-mirror-key {mirror refuses an unknown key} {
    refusal mirror {type simple polarity n ratio 2 w 2 l 0.5 pattern abba name refused_mirror_key} \
        refused_mirror_key
} {1 {mirror: unknown parameter 'pattern' (known: type polarity ratio units cascode_units w l fingers dummies name)} 0}

test refuse-pair-key {pair refuses an unknown key} {
    refusal pair {polarity n pattern abba w 2 l 0.5 ratio 2 name refused_pair_key} refused_pair_key
} {1 {pair: unknown parameter 'ratio' (known: polarity pattern source w l fingers dummies name)} 0}

foreach {generator required} {
    device {polarity w l}
    mirror {type polarity w l}
    pair {polarity pattern w l}
} {
    foreach key $required {
        set name refused_${generator}_missing_$key
        test refuse-$generator-missing-$key "$generator refuses parameters without $key and makes no cell" \
            [list refusal $generator [dict merge [dict remove [dict get $base $generator] $key] [list name $name]] $name] \
            [list 1 "$generator: parameter $key is required" 0]
    }
}

test refuse-mirror-missing-ratio {mirror refuses neither a ratio nor unit counts} {
    refusal mirror {type simple polarity n w 2 l 0.5 name refused_mirror_missing} refused_mirror_missing
} {1 {mirror: give either ratio or units, not both or neither} 0}

test refuse-mirror-both {mirror refuses a ratio and unit counts together} {
    refusal mirror {type simple polarity n ratio 2 units {1 2} w 2 l 0.5 name refused_mirror_both} \
        refused_mirror_both
} {1 {mirror: give either ratio or units, not both or neither} 0}

# Without a usable name the cell would take the generator's own name.
test refuse-device-list {device refuses parameters that are not a dict} {
    refusal device {polarity n w} device
} {1 {device: parameters must be a dict, got 'polarity n w'} 0}

test refuse-mirror-list {mirror refuses parameters that are not a dict} {
    refusal mirror "type simple polarity \{n" mirror
} [list 1 "mirror: parameters must be a dict, got 'type simple polarity \{n'" 0]

test refuse-pair-list {pair refuses parameters that are not a dict} {
    refusal pair {polarity n pattern} pair
} {1 {pair: parameters must be a dict, got 'polarity n pattern'} 0}

test refuse-device-taken {device refuses a name already in use} {
    list [catch {pastrel::device {polarity n w 2 l 0.5 name accepted_device_fingers_one}} message] $message
} {1 {device: cell accepted_device_fingers_one: the cell already exists in this session}}

# MIRROR ORDER

# Length of a ratio's order, the count of each side and its mean place, and
# the middle of the row
proc sides {ratio} {
    set order [pastrel::mirror_order $ratio]
    set places {A {} B {}}
    for {set index 0} {$index < [string length $order]} {incr index} {
        dict lappend places [string index $order $index] $index
    }
    set result [string length $order]
    foreach side {A B} {
        lappend result [llength [dict get $places $side]]
    }
    foreach side {A B} {
        set indices [dict get $places $side]
        lappend result [expr {double([tcl::mathop::+ {*}$indices]) / [llength $indices]}]
    }
    lappend result [expr {([string length $order] - 1) / 2.0}]
    return $result
}

foreach {label ratio expected} {
    one 1 {4 2 2 1.5 1.5 1.5}
    two 2 {3 1 2 1.0 1.0 1.0}
    three 3 {8 2 6 3.5 3.5 3.5}
    four 4 {5 1 4 2.0 2.0 2.0}
} {
    test order-ratio-$label "ratio $ratio has k input and k * $ratio output units on the row's centre" \
        [list sides $ratio] $expected
}

# EXTRACTION

# Extracts a drawn cell in the work folder. Returns the ports of its
# subcircuit and, from the flat netlist, the device cards and the number of
# fingers on each set of terminals, written as the two channel ends, gate
# and body. Nets that are no port are named inner1, inner2 and so on, in the
# order of the ports they meet across a channel.
proc extracted {name} {
    global work
    set here [pwd]
    cd $work
    try {
        load $name
        select top cell
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice -o $name.flat.spice
        ext2spice hierarchy on
        ext2spice -o $name.spice
    } finally {
        cd $here
    }

    set handle [open [file join $work $name.spice]]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set ports {}
    regexp -line "^\\.subckt $name (.*)\$" $text -> ports
    set ports [string trim $ports]

    set handle [open [file join $work $name.flat.spice]]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set devices {}
    set cards {}
    foreach line [split $text \n] {
        if {![string match X* $line]} {
            continue
        }
        lappend devices [lrange $line 1 4]
        set card [lindex $line 5]
        foreach field [lrange $line 6 end] {
            if {[regexp {^[wl]=} $field]} {
                lappend card $field
            }
        }
        lappend cards $card
    }

    set neighbours {}
    foreach device $devices {
        lassign $device drain gate source
        foreach {net other} [list $drain $source $source $drain $gate {}] {
            if {$net ni $ports} {
                dict lappend neighbours $net {*}[expr {$other in $ports ? $other : {}}]
            }
        }
    }
    set keyed [lmap net [dict keys $neighbours] {list [lsort -unique [dict get $neighbours $net]] $net}]
    set inner {}
    set index 0
    foreach pair [lsort -index 0 $keyed] {
        dict set inner [lindex $pair 1] inner[incr index]
    }

    set counts {}
    foreach device $devices {
        set nets [lmap net $device {expr {[dict exists $inner $net] ? [dict get $inner $net] : $net}}]
        lassign $nets drain gate source body
        dict incr counts "[join [lsort [list $drain $source]] /] $gate $body"
    }
    return [list $ports [lsort -unique $cards] [lsort -stride 2 $counts]]
}

test extract-device-n {an NMOS device of two fingers extracts with one dummy finger at each end} {
    pastrel::device {polarity n w 1 l 0.5 fingers 2 name extract_device_n}
    extracted extract_device_n
} {{DRAIN GATE SOURCE BODY} {{sky130_fd_pr__nfet_01v8 w=0.5 l=0.5}} {{BODY/BODY BODY BODY} 2 {DRAIN/SOURCE GATE BODY} 2}}

test extract-device-p {a minimum PMOS device extracts with two dummy fingers at each end} {
    pastrel::device {polarity p w 0.42 l 0.15 dummies 2 name extract_device_p}
    extracted extract_device_p
} {{DRAIN GATE SOURCE BODY} {{sky130_fd_pr__pfet_01v8 w=0.42 l=0.15}} {{BODY/BODY BODY BODY} 4 {DRAIN/SOURCE GATE BODY} 1}}

test extract-mirror-simple-n {a 1:4 simple NMOS mirror has 2 input and 8 output fingers} {
    pastrel::mirror {type simple polarity n ratio 4 w 2 l 0.5 fingers 2 name extract_mirror_n}
    extracted extract_mirror_n
} {{IN OUT SOURCE BODY} {{sky130_fd_pr__nfet_01v8 w=1 l=0.5}} {{BODY/BODY BODY BODY} 2 {IN/SOURCE IN BODY} 2 {OUT/SOURCE IN BODY} 8}}

test extract-mirror-cascode-p {a 1:3 cascode PMOS mirror has 4 input and 12 output fingers in each row} {
    pastrel::mirror {type cascode polarity p ratio 3 w 2 l 0.5 fingers 2 name extract_mirror_p}
    extracted extract_mirror_p
} {{IN OUT VB SOURCE BODY} {{sky130_fd_pr__pfet_01v8 w=1 l=0.5}} {{BODY/BODY BODY BODY} 4 {IN/inner1 VB BODY} 4 {OUT/inner2 VB BODY} 12 {SOURCE/inner1 IN BODY} 4 {SOURCE/inner2 IN BODY} 12}}

test extract-pair-abba-n {an ABBA NMOS pair has 4 fingers a side} {
    pastrel::pair {polarity n pattern abba w 2 l 0.5 fingers 2 name extract_pair_n}
    extracted extract_pair_n
} {{G1 G2 D1 D2 SOURCE BODY} {{sky130_fd_pr__nfet_01v8 w=1 l=0.5}} {{BODY/BODY BODY BODY} 2 {D1/SOURCE G1 BODY} 4 {D2/SOURCE G2 BODY} 4}}

test extract-pair-cross-quad-p {a cross-quad PMOS pair has 4 fingers a side and dummies on both rows} {
    pastrel::pair {polarity p pattern cross_quad w 2 l 0.5 fingers 2 name extract_pair_p}
    extracted extract_pair_p
} {{G1 G2 D1 D2 SOURCE BODY} {{sky130_fd_pr__pfet_01v8 w=1 l=0.5}} {{BODY/BODY BODY BODY} 4 {D1/SOURCE G1 BODY} 4 {D2/SOURCE G2 BODY} 4}}

test extract-mirror-units-p {a cascode PMOS block by units has OUT2 bare and its inner nets as ports} {
    pastrel::mirror {type cascode polarity p units {4 4 2} cascode_units {2 2 0} w 2 l 0.5 name extract_block_p}
    extracted extract_block_p
} {{IN OUT OUT2 VB INNER_IN INNER_OUT SOURCE BODY} {{sky130_fd_pr__pfet_01v8 w=2 l=0.5}} {{BODY/BODY BODY BODY} 4 {IN/INNER_IN VB BODY} 2 {INNER_IN/SOURCE IN BODY} 4 {INNER_OUT/OUT VB BODY} 2 {INNER_OUT/SOURCE IN BODY} 4 {OUT2/SOURCE IN BODY} 2}}

test extract-mirror-units-n {a simple NMOS block by units has three outputs' worth of units} {
    pastrel::mirror {type simple polarity n units {2 4 1} w 2 l 0.5 name extract_block_n}
    extracted extract_block_n
} {{IN OUT OUT2 SOURCE BODY} {{sky130_fd_pr__nfet_01v8 w=2 l=0.5}} {{BODY/BODY BODY BODY} 2 {IN/SOURCE IN BODY} 2 {OUT/SOURCE IN BODY} 4 {OUT2/SOURCE IN BODY} 1}}

test extract-pair-split-n {a split-source ABBA pair keeps S1 and S2 apart} {
    pastrel::pair {polarity n pattern abba source split w 2 l 0.5 fingers 2 name extract_pair_split}
    extracted extract_pair_split
} {{G1 G2 D1 D2 S1 S2 BODY} {{sky130_fd_pr__nfet_01v8 w=1 l=0.5}} {{BODY/BODY BODY BODY} 2 {D1/S1 G1 BODY} 4 {D2/S2 G2 BODY} 4}}

# DRC AT THE SMALLEST SIZES

# Magic's full rules on a flattened copy, because the kit cells alone break
# minimum-area and tap rules that their surroundings meet. Returns the
# style in force and the number of errors.
proc drc_errors {name} {
    load $name
    select top cell
    flatten ${name}_flat
    load ${name}_flat
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    return [list [drc list style] [drc list count total]]
}

test drc-sees-metal1-spacing {the DRC run counts two metal1 shapes 0.13 um apart} {
    pastrel::new_cell test drc_control
    pastrel::rect metal1 0 0 1 0.5
    pastrel::rect metal1 1.13 0 2.13 0.5
    lassign [drc_errors drc_control] style count
    list $style [expr {$count > 0}]
} {drc(full) 1}

foreach {label generator parameters} {
    device-n device {polarity n w 0.42 l 0.15}
    device-p device {polarity p w 0.42 l 0.15}
    device-n-dummies device {polarity n w 0.42 l 0.15 dummies 4}
    mirror-n-simple mirror {type simple polarity n ratio 1 w 0.42 l 0.15}
    mirror-p-simple mirror {type simple polarity p ratio 1 w 0.42 l 0.15}
    mirror-n-cascode mirror {type cascode polarity n ratio 1 w 0.42 l 0.15}
    mirror-p-cascode mirror {type cascode polarity p ratio 1 w 0.42 l 0.15}
    mirror-p-block mirror {type cascode polarity p units {2 4 1} cascode_units {2 4 0} w 0.42 l 0.15}
    pair-n-abba pair {polarity n pattern abba w 0.42 l 0.15}
    pair-p-cross-quad pair {polarity p pattern cross_quad source split w 0.42 l 0.15}
    device-n-two-fingers device {polarity n w 0.84 l 0.26 fingers 2}
    device-p-three-fingers device {polarity p w 1.26 l 0.26 fingers 3}
    mirror-n-two-fingers mirror {type cascode polarity n ratio 3 w 0.84 l 0.26 fingers 2}
    pair-p-two-fingers pair {polarity p pattern abba w 0.84 l 0.26 fingers 2}
} {
    set name drc_[string map {- _} $label]
    test drc-smallest-$label "$generator at [dict get $parameters w]/[dict get $parameters l] um is clean in Magic's full rules" \
        -body [list apply {{generator parameters name} {
            pastrel::$generator [dict merge $parameters [list name $name]]
            drc_errors $name
        }} $generator $parameters $name] -result {drc(full) 0}
}

# CELL LISTS

# Each cell of a writer case file drawn as the layout build draws it, with
# the cell's own name. Returns, for each cell, refused (no cell left), drawn,
# or left where a refusal leaves a cell behind.
source [file join $root schematic cell_list.tcl]

proc built_from {path} {
    set result {}
    foreach {cell parameters} [read_cells $path] {
        set generator [dict get $parameters generator]
        if {![catch {pastrel::$generator [dict merge [dict remove $parameters generator] [list name $cell]]}]} {
            lappend result drawn
        } elseif {[cellname list exists $cell] eq "0"} {
            lappend result refused
        } else {
            lappend result left
        }
    }
    return $result
}

set refusal_lists [lsort [glob -directory [file join $root tests cases] cells_mos_bad_*.txt]]

test lists-refusals-found {the writer's refusal cases are there to read} {
    expr {[llength $refusal_lists] >= 40}
} 1

foreach path $refusal_lists {
    set list_name [file rootname [file tail $path]]
    test list-refused-$list_name "the generators refuse the cell that the writer refuses in $list_name" \
        [list built_from $path] refused
}

foreach list_name {cells_mos_limits cells_mos_units cells_mos_schematic cells_mos_smallest cells_mos_forms} {
    test list-drawn-$list_name "the generators draw every cell that the writer writes from $list_name" \
        [list apply {{path} {lsort -unique [built_from $path]}} [file join $root tests cases $list_name.txt]] drawn
}

set failed $::tcltest::numTests(Failed)
cleanupTests
quit [expr {$failed > 0}] -noprompt
