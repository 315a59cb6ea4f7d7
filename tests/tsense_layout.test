package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
namespace eval tsense {
    variable library_only 1
}
source [file join $root layout tsense.tcl]

cellname create tsense_scratch
load tsense_scratch
select top cell
edit

# Draws the shapes in order on an empty record, and returns 0 or the error
proc shapes {args} {
    set tsense::shapes {}
    foreach shape $args {
        if {[catch {tsense::metal3 {*}$shape} message]} {
            return $message
        }
    }
    return 0
}

# METAL3 RECORD

test metal3-other-net-apart {two nets 0.31 um apart are drawn} {
    shapes {a 0 0 0.4 10} {b 0.71 0 1.11 10}
} 0

test metal3-other-net-near {two nets 0.29 um apart are refused} {
    string match "tsense: b at *comes near a at*" [shapes {a 0 0 0.4 10} {b 0.69 0 1.09 10}]
} 1

test metal3-other-net-near-reversed {the same pair drawn in the other order is refused} {
    string match "tsense: a at *comes near b at*" [shapes {b 0.69 0 1.09 10} {a 0 0 0.4 10}]
} 1

test metal3-other-net-near-in-y {two nets 0.29 um apart end to end are refused} {
    string match "tsense: b at *" [shapes {a 0 0 0.4 10} {b 0 10.29 0.4 20}]
} 1

test metal3-other-net-touching {two nets that touch are refused} {
    string match "tsense: b at *" [shapes {a 0 0 0.4 10} {b 0.4 0 0.8 10}]
} 1

test metal3-same-net-touching {two shapes of one net that touch are drawn} {
    shapes {a 0 0 0.4 10} {a 0 10 5 10.4}
} 0

test metal3-same-net-notch {two shapes of one net 0.2 um apart are refused} {
    string match "tsense: a at *comes near a at*" [shapes {a 0 0 0.4 10} {a 0.6 0 1.0 10}]
} 1

test metal3-same-net-apart {two shapes of one net 0.31 um apart are drawn} {
    shapes {a 0 0 0.4 10} {a 0.71 0 1.11 10}
} 0

# MATCHED WIRES

foreach {label first second expected} {
    equal 3.3 3.3 0
    inside 3.3 3.3024 0
    inside-reversed 3.3024 3.3 0
    past 3.3 3.3026 1
    past-reversed 3.3026 3.3 1
} {
    test matched-$label "wires of $first and $second um" {
        catch {tsense::matched test $first $second}
    } $expected
}

test matched-garbled {a length that is no number fails} {
    catch {tsense::matched test 3.3 long}
} 1

set failed $::tcltest::numTests(Failed)
cleanupTests
quit [expr {$failed > 0}] -noprompt
