package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root studies pnp_array tolerance.tcl]

set cells {pnp_array_n2 pnp_array_n3}

test read {slopes are read in the order the deck prints them} {
    tolerance::read_slopes "pnp_array_n3\nslope_err_pct = 1.5e+00\npnp_array_n2\nslope_err_pct = -2.0e-01\n" $cells
} {pnp_array_n3 1.5e+00 pnp_array_n2 -2.0e-01}

test read-missing {a cell without a slope fails} -body {
    tolerance::read_slopes "pnp_array_n2\nslope_err_pct = 1.0\n" $cells
} -returnCodes error -result {no slope for pnp_array_n3 in the ngspice log}

test read-garbled {a slope that is not a number fails} -body {
    tolerance::read_slopes "pnp_array_n2\nslope_err_pct = nan\npnp_array_n3\nslope_err_pct = 1.0\n" $cells
} -returnCodes error -result {slope line without a cell or a number: 'slope_err_pct = nan'}

test read-orphan {a slope with no cell line before it fails} -body {
    tolerance::read_slopes "slope_err_pct = 1.0\n" $cells
} -returnCodes error -match glob -result {slope line without a cell*}

test compare-first {the larger difference is found on the first cell} {
    format {%.3f %s} {*}[tolerance::compare {a 1.0 b 2.0} {a 1.3 b 2.1}]
} {0.300 a}

test compare-second {the larger difference is found on the second cell, either sign} {
    format {%.3f %s} {*}[tolerance::compare {a 1.0 b 2.0} {a 1.1 b 1.7}]
} {0.300 b}

test agrees-limit {0.06 points agree and 0.061 do not} {
    list [tolerance::agrees 0.06] [tolerance::agrees 0.061]
} {1 0}

set failed $::tcltest::numTests(Failed)
cleanupTests
quit [expr {$failed > 0}] -noprompt
