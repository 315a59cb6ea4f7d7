package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set runner [file join $root cace runner.tcl]
set cases [file join $root tests cases runner]
set work [file join $root build tests runner]
file delete -force $work
file mkdir $work

# The runner's exit status and output on a datasheet of the cases, each
# case in a run folder of its own. The schematic netlist keeps Magic out.
proc run_runner {name datasheet args} {
    global runner cases work
    set status [catch {
        exec tclsh $runner [file join $cases $datasheet] -s schematic --run-path [file join $work $name] {*}$args 2>@1
    } output]
    return [list $status [string trim [string map {"child process exited abnormally" {}} $output]]]
}

proc run_folder {name} {
    global work
    return [lindex [glob -directory [file join $work $name] RUN_*] 0]
}

proc read_file {path} {
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

# One line of each run: its folder, the conditions that vary, and its data
proc runs_of {folder stem} {
    set lines {}
    foreach conditions [lsort -dictionary [glob -directory $folder */conditions.yaml */*/conditions.yaml]] {
        set run [file dirname $conditions]
        set text [read_file $conditions]
        regexp -line {^corner: (.*)$} $text -> corner
        regexp -line {^temperature: (.*)$} $text -> temperature
        regexp -line {^sample: (.*)$} $text -> sample
        regexp -line {^N: (.*)$} $text -> index
        set relative [string range $run [string length $folder]+1 end]
        lappend lines [list $relative $corner $temperature [expr {[info exists sample] ? $sample : "-"}] \
            [read_file [file join $run ${stem}_$index.data]]]
        unset -nocomplain sample
    }
    return $lines
}

# Evaluates a script in a tclsh that has sourced the runner
proc with_runner {script} {
    global runner
    return [exec tclsh << "source $runner\n$script"]
}

# DATASHEET

test datasheet-missing {a missing datasheet fails and names the parameter asked for} {
    run_runner missing nowhere.yaml -p count
} [list 1 "runner: parameter count: [file join $cases nowhere.yaml]: no such file"]

test datasheet-looping {text on which tcllib's parser loops fails on its command budget} {
    run_runner looping looping.yaml -p count
} [list 1 "runner: parameter count: [file join $cases looping.yaml] is not YAML that tcllib reads (command count limit exceeded)"]

test datasheet-unclosed {an unclosed bracket fails} -body {
    run_runner unclosed unclosed.yaml -p count
} -match glob -result [list 1 "runner: parameter count: [file join $cases unclosed.yaml] is not YAML that tcllib reads (*"]

test datasheet-not-a-datasheet {YAML that is not a datasheet fails} {
    run_runner text text.yaml -p count
} [list 1 "runner: parameter count: [file join $cases text.yaml]: no name"]

test datasheet-unknown-parameter {a parameter that the datasheet lacks fails} {
    run_runner unknown probe.yaml -p nothing
} {1 {runner: parameter nothing: not in the datasheet}}

test datasheet-unknown-tool {a tool that the runner does not run fails} {
    run_runner drc probe.yaml -p drc
} {1 {runner: parameter drc: tool 'klayout_drc' is not one that the runner runs}}

test datasheet-missing-template {a missing template fails} {
    run_runner template probe.yaml -p missing
} {1 {runner: parameter missing: no template tests/cases/runner/nowhere.sch}}

test arguments-jobs {a job count that is not a count fails} {
    run_runner jobs probe.yaml -p count -j 0
} {1 {runner: arguments: jobs '0' is not a count
usage: tclsh cace/runner.tcl DATASHEET [-s pex|schematic] [-p PARAMETER ...] [-j JOBS] [--run-path PATH]}}

# CONDITION SETS

test expand-every-set {three corners by two temperatures give six runs, the first condition fastest} -body {
    lassign [run_runner count probe.yaml -p count -j 3] status output
    list $status $output [runs_of [file join [run_folder count] parameters count] count]
} -match glob -result {0 {runner: wrote *, 6 runs of 1 parameters and no verdicts} {{run_0 tt '25' '0' {25 1}} {run_1 ss '25' '0' {25 1}} {run_2 ff '25' '0' {25 1}} {run_3 tt '45' '0' {45 1}} {run_4 ss '45' '0' {45 1}} {run_5 ff '45' '0' {45 1}}}}

test expand-substitutes-the-corner {each run's template holds its own corner} {
    set folder [file join [run_folder count] parameters count]
    lmap run {run_0 run_4 run_5} {read_file [file join $folder $run corner.txt]}
} {tt ss ff}

test expand-collated {a collated sample takes inner folders, each with the outer run's data file name} {
    lassign [run_runner collated probe.yaml -p collated] status output
    list $status [runs_of [file join [run_folder collated] parameters collated] count]
} {0 {{run_0/run_0 tt '37' 0 {37 1}} {run_0/run_1 tt '37' 1 {37 1}} {run_0/run_2 tt '37' 2 {37 2}} {run_1/run_0 ss '37' 0 {37 1}} {run_1/run_1 ss '37' 1 {37 1}} {run_1/run_2 ss '37' 2 {37 2}}}}

test expand-defaults {a parameter without conditions of its own runs once at the typical values} {
    lassign [run_runner defaults probe.yaml -p defaults] status output
    list $status [runs_of [file join [run_folder defaults] parameters defaults] count]
} {0 {{run_0 tt '37' '0' {37 1}}}}

test expand-records-no-verdict {the runner leaves its record and no summary of verdicts} {
    set folder [run_folder count]
    list [file exists [file join $folder summary.md]] [regexp -line {^  count: 6$} [read_file [file join $folder runner.yaml]]]
} {0 1}

# RUNS

test run-ngspice-fails {an ngspice run that fails names the parameter and the run} {
    run_runner broken probe.yaml -p broken
} {1 {runner: parameter broken: 1 of 1 runs failed:
parameter broken: run_0: ngspice exited with status 1}}

test run-no-result {an ngspice run that writes no result names the parameter and the run} {
    run_runner silent probe.yaml -p silent
} {1 {runner: parameter silent: 1 of 1 runs failed:
parameter silent: run_0: ngspice wrote no result silent_0.data}}

test run-garbled-result {a result that is not a number for every column fails} {
    run_runner words probe.yaml -p words
} {1 {runner: parameter words: 1 of 1 runs failed:
parameter words: run_0: words_0.data holds '1 abc', not 2 numbers}}

test run-failures-together {every failed parameter is listed, and no record is left} -body {
    lassign [run_runner together probe.yaml -p silent broken -j 2] status output
    list $status $output [file exists [file join [run_folder together] runner.yaml]]
} -result {1 {runner: parameter silent, broken: 2 of 2 runs failed:
parameter broken: run_0: ngspice exited with status 1
parameter silent: run_0: ngspice wrote no result silent_0.data} 0}

# SUBSTITUTION

test seed-expression {the templates' seed is 1 for sample 0 and k for sample k, in Python's arithmetic} {
    with_runner {
        puts [lmap sample {0 1 2 40 999} {
            runner::bracket_value x "" "$sample + 1 - ceil($sample / 1000)"
        }]
    }
} {1 1 2 40 999}

test expression-true-division {division is Python's true division, and a float prints as Python prints it} {
    with_runner {
        puts [list [runner::bracket_value x "" "4 / 8"] [runner::bracket_value x "" "4 / 2"] \
            [runner::bracket_value x "" "1.8 * 2"] [runner::bracket_value x "" "floor(7 / 2)"]]
    }
} {0.5 2.0 3.6 3}

test expression-bare-integer {a bare integer in brackets is left as it stands} {
    with_runner {puts [runner::bracket_value x {CACE[7]} 7]}
} {CACE[7]}

test expression-refused {a word that is not a math function fails} -body {
    with_runner {puts [runner::bracket_value {parameter op} {CACE[exec(1)]} "exec(1)"]}
} -returnCodes error -match glob -result {*parameter op: CACE\[exec(1)\]: 'exec' is not one of ceil, floor, sqrt, exp, log, log10, pow*}

test substitute-missing-value {a placeholder without a value fails and names the parameter} -body {
    with_runner {puts [runner::substitute "x CACE\\{vdd\\}\n" {corner tt} {} {parameter op}]}
} -returnCodes error -match glob -result {*parameter op: CACE\\{vdd\\} has no value*}

test substitute-lines {continuation lines are joined and each placeholder filled} {
    with_runner {puts -nonewline [runner::substitute "a CACE\\{corner\\}\n+ CACE\\{N\\}\nb\n" {corner ss N 3} {} x]}
} {a ss  3
b}

test unit-scaling {a prefixed unit is scaled to SI, and a bare one is left} {
    with_runner {puts [list [runner::in_si mV 5 x] [runner::in_si V 1.8 x] [runner::in_si \u00b0C 37 x] [runner::in_si uA 2 x]]}
} {0.005 1.8 37 2e-06}

test unit-compound {a compound unit, which CACE converts part by part, fails} -body {
    with_runner {puts [runner::in_si V/V 5 {parameter gain: condition ratio}]}
} -returnCodes error -match glob -result {*parameter gain: condition ratio: unit V/V is a compound one*}

test python-float {a float prints as Python's str() prints it} {
    with_runner {puts [lmap number {2e-6 1e16 1e15 1e-5 0.0001 3.6 2.0 -0.5 1.2345678901234568e17 0.0} {runner::python_float [expr {double($number)}]}]}
} {2e-06 1e+16 1000000000000000.0 1e-05 0.0001 3.6 2.0 -0.5 1.2345678901234568e+17 0.0}

test yaml-quoting {condition values are quoted as strings, and N and a collated value are bare} {
    with_runner {puts -nonewline [runner::conditions_yaml {vdd 1.8 N 0 corner tt sample 3 root /home/run/a} {N sample}]}
} {N: 0
corner: tt
root: /home/run/a
sample: 3
vdd: '1.8'}

cleanupTests
