package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root studies tsense tolerance.tcl]

set work [file join $root build tests tsense_tolerance]
file delete -force $work
file mkdir $work/spice
set handle [open $work/spice/.spiceinit w]
puts $handle "set num_threads=1\nset ngbehavior=hsa"
close $handle

proc deck {control} {
    return "* test deck\n.option seed=1 reltol=1e-5 vntol=1e-8\nV1 top 0 1\nR1 top 0 1k\n.control\n$control\n.endc\n.end\n"
}

proc source_folder {name control} {
    global work
    file mkdir $work/$name
    tsense_tolerance::write_text $work/$name/run.sp [deck $control]
    tsense_tolerance::write_text $work/$name/out.dat "stale\n"
    return $work/$name
}

# figures

test read {the named figures are read and the others passed over} {
    tsense_tolerance::read_figures "slope_err_pct = 0.916653\ntrim_error_c = -0.0227342\nwide_error_c = -0.08\n" \
        {slope_err_pct trim_error_c}
} {slope_err_pct 0.916653 trim_error_c -0.0227342}

test read-exponent {a figure in exponent form is read} {
    tsense_tolerance::read_figures "shift_c = 9.5e-05\n" {shift_c}
} {shift_c 9.5e-05}

test read-missing {a figure that is not printed fails} -body {
    tsense_tolerance::read_figures "slope_err_pct = 0.9\n" {slope_err_pct trim_error_c}
} -returnCodes error -result {no trim_error_c in the figures}

test read-empty {an empty output fails} -body {
    tsense_tolerance::read_figures "" {shift_c}
} -returnCodes error -result {no shift_c in the figures}

test read-garbled {a figure that is not a number fails} -body {
    tsense_tolerance::read_figures "slope_err_pct = nan\ntrim_error_c = 0.1\n" {slope_err_pct trim_error_c}
} -returnCodes error -result {slope_err_pct is not a number: 'nan'}

test read-unit {a figure with a unit after it fails} -body {
    tsense_tolerance::read_figures "shift_c = 0.1 C\n" {shift_c}
} -returnCodes error -result {shift_c is not a number: '0.1 C'}

test read-twice {a figure printed twice fails} -body {
    tsense_tolerance::read_figures "shift_c = 0.1\nshift_c = 0.2\n" {shift_c}
} -returnCodes error -result {shift_c is printed twice}

# option line

test options {reltol and vntol are replaced and the rest of the line kept} {
    tsense_tolerance::set_options ".option seed=1 reltol=1e-5 vntol=1e-8 gmin=1e-12\nR1 a 0 1k\n" \
        {reltol=1e-6 vntol=1e-9}
} ".option seed=1 reltol=1e-6 vntol=1e-9 gmin=1e-12\nR1 a 0 1k\n"

test options-missing {a deck without reltol and vntol on an option line fails} -body {
    tsense_tolerance::set_options ".option seed=1\n* reltol=1e-5 vntol=1e-8\n" {reltol=1e-6 vntol=1e-9}
} -returnCodes error -result {no option line with reltol and vntol}

test options-twice {a deck with two such option lines fails} -body {
    tsense_tolerance::set_options ".option reltol=1e-5 vntol=1e-8\n.option reltol=1e-5 vntol=1e-8\n" \
        {reltol=1e-6 vntol=1e-9}
} -returnCodes error -result {2 option lines with reltol and vntol}

# agreement

test agrees-slope {0.06 points agree with the ±3 % slope row and 0.0601 do not} {
    list [tsense_tolerance::agrees 0.06 3.0] [tsense_tolerance::agrees 0.0601 3.0]
} {1 0}

test agrees-trim {0.02 °C agree with the ±1 °C trim row and 0.0201 do not} {
    list [tsense_tolerance::agrees 0.02 1.0] [tsense_tolerance::agrees 0.0201 1.0]
} {1 0}

test agrees-shift {0.01 °C agree with the 0.5 °C supply row and 0.0101 do not} {
    list [tsense_tolerance::agrees 0.01 0.5] [tsense_tolerance::agrees 0.0101 0.5]
} {1 0}

# largest differences

test differences-first {the larger difference is found on the first run} {
    set worst [tsense_tolerance::differences {shift_c {ff_temp_25 0.10 ff_temp_45 0.20}} \
                   {shift_c {ff_temp_25 0.13 ff_temp_45 0.21}}]
    format {%.3f %s} {*}[dict get $worst shift_c]
} {0.030 ff_temp_25}

test differences-second {the larger difference is found on the second run, either sign} {
    set worst [tsense_tolerance::differences {shift_c {ff_temp_25 0.10 ff_temp_45 0.20}} \
                   {shift_c {ff_temp_25 0.11 ff_temp_45 0.17}}]
    format {%.3f %s} {*}[dict get $worst shift_c]
} {0.030 ff_temp_45}

test differences-missing {a figure missing from the second set fails} -body {
    tsense_tolerance::differences {shift_c {ff_temp_25 0.1}} {slope_err_pct {ff 0.9}}
} -returnCodes error -result {no shift_c in the second set}

test shares {each difference is divided by its own limit} {
    set shares [tsense_tolerance::shares {slope_err_pct {0.03 ff} trim_error_c {0.01 ff} shift_c {0.005 ff_temp_25}}]
    lmap figure {slope_err_pct trim_error_c shift_c} {format %.4f [dict get $shares $figure]}
} {0.0100 0.0100 0.0100}

test largest-first {the larger share is found on the first figure} {
    format {%s %.3f} {*}[tsense_tolerance::largest {slope_err_pct 0.015 shift_c 0.012}]
} {slope_err_pct 0.015}

test largest-second {the larger share is found on the second figure} {
    format {%s %.3f} {*}[tsense_tolerance::largest {slope_err_pct 0.012 shift_c 0.015}]
} {shift_c 0.015}

# labels

test run-label {supply runs are labelled with their temperature} {
    list [tsense_tolerance::run_label ff] [tsense_tolerance::run_label ff_temp_25]
} {ff {ff, 25 °C}}

# ngspice setup and reruns

test userinit {signoff's .spiceinit is accepted} -body {
    tsense_tolerance::check_userinit $work/spice
} -result {}

test userinit-missing {a spice folder without .spiceinit fails} -body {
    tsense_tolerance::check_userinit $work/nowhere
} -returnCodes error -match glob -result {no .spiceinit in */nowhere}

test userinit-threads {a .spiceinit that does not set one thread fails} -setup {
    file mkdir $work/threads
    tsense_tolerance::write_text $work/threads/.spiceinit "set num_threads=4\n"
} -body {
    tsense_tolerance::check_userinit $work/threads
} -returnCodes error -match glob -result {*does not set num_threads=1}

test rerun {the copy runs with the new options and writes its own data} -body {
    set source [source_folder clean "op\nwrdata out.dat v(top)"]
    tsense_tolerance::rerun $source $work/reruns/clean {reltol=1e-6 vntol=1e-9} $work/spice
    list [regexp -line {^\.option seed=1 reltol=1e-6 vntol=1e-9$} [tsense_tolerance::read_text $work/reruns/clean/run.sp]] \
        [expr {[lindex [tsense_tolerance::read_text $work/reruns/clean/out.dat] end] == 1.0}] \
        [regexp {Compatibility modes selected: hs a} [tsense_tolerance::read_text $work/reruns/clean/run.log]]
} -result {1 1 1}

test rerun-stale {a rerun that writes no data leaves none from the source} -body {
    set source [source_folder quiet "op"]
    tsense_tolerance::rerun $source $work/reruns/quiet {reltol=1e-6 vntol=1e-9} $work/spice
    file exists $work/reruns/quiet/out.dat
} -result 0

test rerun-error {an error in the control block fails although ngspice exits 0} -body {
    set source [source_folder error "op\nlet current = i(Vmissing)\nwrdata out.dat v(top)"]
    tsense_tolerance::rerun $source $work/reruns/error {reltol=1e-6 vntol=1e-9} $work/spice
} -returnCodes error -match glob -result {ngspice failed in */reruns/error:*Error*}

test rerun-aborted {an aborted analysis fails} -body {
    set source [source_folder aborted "dc Vmissing 0 1 0.1"]
    tsense_tolerance::rerun $source $work/reruns/aborted {reltol=1e-6 vntol=1e-9} $work/spice
} -returnCodes error -match glob -result {ngspice failed in */reruns/aborted:*}

test rerun-no-options {a deck without the option line fails before ngspice runs} -body {
    file mkdir $work/bare
    tsense_tolerance::write_text $work/bare/run.sp "* bare\nR1 a 0 1k\n.end\n"
    tsense_tolerance::rerun $work/bare $work/reruns/bare {reltol=1e-6 vntol=1e-9} $work/spice
} -returnCodes error -result {no option line with reltol and vntol}

test figures-missing {figures.py on a folder without data fails} -body {
    tsense_tolerance::figures supply $work/nowhere {shift_c}
} -returnCodes error -match glob -result {figures.py supply failed in */nowhere:*}

file delete -force $work

set failed $::tcltest::numTests(Failed)
cleanupTests
quit [expr {$failed > 0}] -noprompt
