package require Tcl 8.6

namespace eval runner {
    # condition names that CACE fills from the run itself
    variable reserved {filename templates root simpath DUT_name netlist_source jobs N DUT_path PDK_ROOT PDK include_DUT}

    # CACE's unit table: a condition whose unit is a metric prefix and one of
    # these is scaled to SI before it is substituted
    variable prefixes {
        T 1e12 tera 1e12 G 1e9 giga 1e9 M 1e6 mega 1e6 MEG 1e6 meg 1e6 K 1e3 kilo 1e3 k 1e3 D 1e1 deca 1e1
        d 1e-1 deci 1e-1 c 1e-2 centi 1e-2 % 1e-2 m 1e-3 milli 1e-3 u 1e-6 micro 1e-6 \u00b5 1e-6 ppm 1e-6
        n 1e-9 nano 1e-9 ppb 1e-9 p 1e-12 pico 1e-12 ppt 1e-12 f 1e-15 femto 1e-15 a 1e-18 atto 1e-18
    }
    variable units {
        {[Ff]} {[Ff]arad[s]*} \u03a9 {[Oo]hm[s]*} {[Vv]} {[Vv]olt[s]*} {[Aa]} {[Aa]mp[s]*} {[Aa]mpere[s]*}
        {[Ss]} {[Ss]econd[s]*} {[Hh]} {[Hh]enry[s]*} {[Hh]enries} {[Hh]z} {[Hh]ertz} {[Mm]} {[Mm]eter[s]*}
        {[\u00b0]*[Cc]} {[\u00b0]*[Cc]elsius} {[\u00b0]*[Kk]} {[\u00b0]*[Kk]elvin} {[Ww]} {[Ww]att[s]*}
        {[Vv]-rms} {[Vv]olt[s]*-rms} {'[bohd]} {}
    }

    # math functions of an expression in CACE[...], as Python's math module has them
    variable functions {ceil floor sqrt exp log log10 pow}

    variable queue {}
    variable active 0
    variable failures {}
}

# Python's math.ceil and math.floor return integers, which CACE then prints
# without a decimal point.
namespace eval runner::tcl::mathfunc {
    proc ceil {x} {expr {entier([::tcl::mathfunc::ceil $x])}}
    proc floor {x} {expr {entier([::tcl::mathfunc::floor $x])}}
}

proc runner::fail {where message} {
    return -code error -errorcode RUNNER "$where: $message"
}

proc runner::read_text {path} {
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc runner::write_text {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc runner::is_dict {value} {
    expr {![catch {dict size $value}]}
}

proc runner::field {dictionary key where} {
    if {![is_dict $dictionary] || ![dict exists $dictionary $key]} {
        fail $where "no $key"
    }
    return [dict get $dictionary $key]
}

# Python's str() of a YAML number: an integer as written, a float as
# Python prints it
proc runner::python_str {value} {
    if {[regexp {^[-+]?[0-9]+$} $value]} {
        return [string trimleft $value +]
    }
    if {[string is double -strict $value] && [regexp {[.eE]} $value]} {
        return [python_float [expr {double($value)}]]
    }
    return $value
}

# Tcl and Python both print a double's shortest digits, but Python writes
# them without an exponent from 1e-4 up to 1e16 and with two exponent
# digits at least
proc runner::python_float {number} {
    if {$number in {Inf -Inf}} {
        return [string tolower $number]
    }
    if {$number == 0} {
        return [expr {[string index $number 0] eq "-" ? "-0.0" : "0.0"}]
    }
    regexp {^(-?)([0-9]+)(?:\.([0-9]+))?(?:e([-+]?[0-9]+))?$} $number -> sign whole fraction exponent
    set digits [string trimleft $whole$fraction 0]
    set point [expr {[string length $whole] + ($exponent eq {} ? 0 : $exponent)
        - ([string length $whole$fraction] - [string length $digits])}]
    set digits [string trimright $digits 0]
    set power [expr {$point - 1}]
    if {$power >= -4 && $power < 16} {
        if {$point <= 0} {
            return ${sign}0.[string repeat 0 [expr {-$point}]]$digits
        }
        if {$point >= [string length $digits]} {
            return $sign$digits[string repeat 0 [expr {$point - [string length $digits]}]].0
        }
        return $sign[string range $digits 0 $point-1].[string range $digits $point end]
    }
    set mantissa [string index $digits 0]
    if {[string length $digits] > 1} {
        append mantissa .[string range $digits 1 end]
    }
    return [format %s%se%s%02d $sign $mantissa [expr {$power < 0 ? "-" : "+"}] [expr {abs($power)}]]
}

# DATASHEET

# tcllib's yaml parser loops forever on some garbled text, so it runs in a
# child interpreter with a command budget about a hundred times what a
# datasheet of that size needs.
proc runner::read_datasheet {path where} {
    if {![file isfile $path]} {
        fail $where "$path: no such file"
    }
    set child [interp create]
    try {
        if {[catch {$child eval {package require yaml}} message]} {
            fail $where "tcllib's yaml package is missing ($message)"
        }
        set budget [expr {1000000 + 2000 * [file size $path]}]
        interp limit $child command -value [expr {[$child eval {info cmdcount}] + $budget}]
        if {[catch {$child eval [list yaml::yaml2dict [read_text $path]]} sheet]} {
            fail $where "$path is not YAML that tcllib reads ($sheet)"
        }
    } finally {
        interp delete $child
    }

    foreach key {name paths parameters} {
        field $sheet $key "$where: $path"
    }
    set paths [dict get $sheet paths]
    foreach key {schematic layout netlist templates} {
        field $paths $key "$where: $path: paths"
    }
    set parameters [dict get $sheet parameters]
    if {![is_dict $parameters] || [dict size $parameters] == 0} {
        fail $where "$path: no parameters"
    }
    if {![dict exists $sheet default_conditions]} {
        dict set sheet default_conditions {}
    }
    if {![dict exists $sheet cace_format]} {
        dict set sheet cace_format 5.2
    }
    if {[dict get $sheet cace_format] <= 5.0} {
        fail $where "$path: cace_format [dict get $sheet cace_format] uses the old placeholders, which the runner does not read"
    }
    return $sheet
}

# The datasheet's parameters that the patterns name, in the datasheet's order
proc runner::selected {sheet patterns} {
    set names [dict keys [dict get $sheet parameters]]
    if {[llength $patterns] == 0} {
        return $names
    }
    set chosen {}
    foreach pattern $patterns {
        set matched [lsearch -all -inline -glob $names $pattern]
        if {[llength $matched] == 0} {
            fail "parameter $pattern" "not in the datasheet"
        }
        lappend chosen {*}$matched
    }
    return [lmap name $names {expr {$name in $chosen ? $name : [continue]}}]
}

# CONDITIONS

# Names of the template's placeholders in the order of first use, each with
# the default that CACE\{name=value\} gives it
proc runner::placeholders {text} {
    set found {}
    foreach {match name} [regexp -all -inline {CACE\\\{([^ \}\t]+)\\\}} $text] {
        set default {}
        if {[string first = $name] >= 0} {
            lassign [split $name =] name default
        }
        if {[string first | $name] >= 0} {
            set name [lindex [split $name |] 0]
        }
        regexp {^([^\[]+)\[[0-9:]+\]$} $name -> name
        dict set found $name $default
    }
    return $found
}

proc runner::condition_values {spec where} {
    set values {}
    if {[dict exists $spec enumerate]} {
        lappend values {*}[dict get $spec enumerate]
    }
    if {[dict exists $spec step]} {
        if {![dict exists $spec minimum] || ![dict exists $spec maximum]} {
            fail $where "a step without a minimum and a maximum"
        }
        if {[dict exists $spec typical]} {
            lappend values [dict get $spec typical]
        }
        set low [expr {double([dict get $spec minimum])}]
        set high [expr {double([dict get $spec maximum])}]
        switch -- [dict get $spec step] {
            linear {
                set size [expr {[dict exists $spec stepsize] ? double([dict get $spec stepsize]) : 1.0}]
                for {set value $low} {$value < $high + $size} {set value [expr {$value + $size}]} {
                    lappend values [expr {$value > $high ? $high : $value}]
                }
            }
            logarithmic {
                set size [expr {[dict exists $spec stepsize] ? double([dict get $spec stepsize]) : 2.0}]
                for {set value $low} {$value < $high * $size} {set value [expr {$value * $size}]} {
                    lappend values [expr {$value > $high ? $high : $value}]
                }
            }
            default {
                fail $where "unknown step [dict get $spec step]"
            }
        }
    } else {
        foreach key {minimum typical maximum} {
            if {[dict exists $spec $key]} {
                lappend values [dict get $spec $key]
            }
        }
    }
    return $values
}

# A value in the condition's unit scaled to SI, as CACE's spice_unit_convert does
proc runner::in_si {unit value where} {
    variable prefixes
    variable units
    if {[regexp "\[/\u22c5\u00b2\]" $unit]} {
        fail $where "unit $unit is a compound one, which the runner does not convert"
    }
    foreach pattern $units {
        if {[regexp "^${pattern}\$" $unit]} {
            return $value
        }
    }
    foreach {prefix scale} $prefixes {
        foreach pattern $units {
            if {[regexp "^${prefix}${pattern}\$" $unit]} {
                if {![string is double -strict $value]} {
                    fail $where "'$value' is not a number in $unit"
                }
                return [python_float [expr {double($value) * $scale}]]
            }
        }
    }
    return $value
}

# Each placeholder of the template with its spec and values: the datasheet's
# default conditions, then the parameter's own
proc runner::conditions {sheet parameter text} {
    set where "parameter $parameter"
    set defaults [dict get $sheet default_conditions]
    set own {}
    if {[dict exists $sheet parameters $parameter conditions]} {
        set own [dict get $sheet parameters $parameter conditions]
    }
    set conditions {}
    dict for {name default} [placeholders $text] {
        set spec [expr {$default eq {} ? {} : [list typical $default]}]
        set unit {}
        foreach source [list $defaults $own] {
            if {![is_dict $source] || ![dict exists $source $name]} {
                continue
            }
            set entry [dict get $source $name]
            if {![is_dict $entry]} {
                fail $where "condition $name is not a mapping"
            }
            if {[dict exists $entry unit]} {
                set unit [dict get $entry unit]
            }
            set given [dict remove $entry description display unit]
            if {$source eq $defaults || [dict size $given] > 0} {
                set spec $given
            }
        }
        dict set conditions $name [dict create spec $spec unit $unit \
            values [condition_values $spec "$where: condition $name"]]
    }
    return $conditions
}

# Every combination of the conditions' values, the first condition fastest.
# A condition without values is left out, for the run to fill or to fail on.
proc runner::condition_sets {conditions where} {
    set sets [list {}]
    dict for {name condition} $conditions {
        set values [dict get $condition values]
        if {[llength $values] == 0} {
            continue
        }
        set unit [dict get $condition unit]
        set expanded {}
        foreach value $values {
            set text [expr {$unit eq {} ? [python_str $value] : [in_si $unit [python_str $value] "$where: condition $name"]}]
            foreach set $sets {
                lappend expanded [dict replace $set $name $text]
            }
        }
        set sets $expanded
    }
    return $sets
}

# SUBSTITUTION

# Replaces every match of a pattern in a line with what the command returns
# for the match's groups
proc runner::replace_each {pattern line command} {
    set out {}
    set start 0
    while {[regexp -start $start -indices -inline $pattern $line] ne {}} {
        set indices [regexp -start $start -indices -inline $pattern $line]
        lassign [lindex $indices 0] first last
        set groups [lmap pair [lrange $indices 1 end] {string range $line {*}$pair}]
        append out [string range $line $start [expr {$first - 1}]] [{*}$command [string range $line $first $last] {*}$groups]
        set start [expr {$last + 1}]
    }
    return $out[string range $line $start end]
}

proc runner::sweep_value {conditions where match name kind} {
    if {![dict exists $conditions $name]} {
        fail $where "$match names no condition"
    }
    set spec [dict get $conditions $name spec]
    if {![dict exists $spec $kind]} {
        fail $where "$match: condition $name has no $kind"
    }
    return [dict get $spec $kind]
}

proc runner::condition_value {values where match name} {
    set name [lindex [split $name =] 0]
    if {[regexp {\[} $name]} {
        fail $where "$match: bit slices are not substituted by the runner"
    }
    if {![dict exists $values $name]} {
        fail $where "$match has no value"
    }
    return [dict get $values $name]
}

# Evaluates CACE[expression] as CACE's Python would: true division, and
# integer ceil and floor. A bare integer is left as it stands.
proc runner::bracket_value {where match expression} {
    variable functions
    if {[regexp {^\s*[-+]?[0-9]+\s*$} $expression]} {
        return $match
    }
    set bare [regsub -all {([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?} $expression 0]
    if {![regexp {^[-+*/%()., a-z0-9_]*$} $bare] || [regexp {//|\*\*} $bare]} {
        fail $where "$match: only + - * / %, brackets and math functions are evaluated"
    }
    foreach {word name} [regexp -all -inline {([a-z_][a-z0-9_]*)\s*\(?} $bare] {
        if {$name ni $functions || [string index $word end] ne "("} {
            fail $where "$match: '$name' is not one of [join $functions {, }]"
        }
    }
    if {[catch {namespace eval ::runner [list expr [string map {/ *1.0/} $expression]]} value]} {
        fail $where "$match: $value"
    }
    return [expr {[string is entier -strict $value] ? $value : [python_float $value]}]
}

proc runner::substitute {text values conditions where} {
    set lines [split [string map [list "\n+" " "] $text] \n]
    if {[lindex $lines end] eq {}} {
        set lines [lrange $lines 0 end-1]
    }
    set out {}
    foreach line $lines {
        set line [replace_each {CACE\\\{([^\\\}]+)\|([^ \\\}]+)\\\}} $line [list runner::sweep_value $conditions $where]]
        set line [replace_each {CACE\\\{([^\\\}]+)\\\}} $line [list runner::condition_value $values $where]]
        set line [replace_each {CACE\[([^\]]+)\]} $line [list runner::bracket_value $where]]
        append out $line \n
    }
    return $out
}

# conditions.yaml as CACE's yaml.dump writes it: sorted keys, numbers bare,
# and a string quoted where YAML would read it as something else
proc runner::yaml_scalar {value {number 0}} {
    if {$number && [string is double -strict $value]} {
        return $value
    }
    if {[regexp {^[A-Za-z/_][A-Za-z0-9/_.-]*$} $value]
            && ![regexp -nocase {^(y|yes|n|no|true|false|on|off|null)$} $value]} {
        return $value
    }
    return '[string map {' ''} $value]'
}

proc runner::conditions_yaml {set numbers} {
    set text {}
    foreach key [lsort [dict keys $set]] {
        append text "$key: [yaml_scalar [dict get $set $key] [expr {$key in $numbers}]]\n"
    }
    return $text
}

# NETLISTS

proc runner::xschem_rc {} {
    return [file join $::env(PDK_ROOT) $::env(PDK) libs.tech xschem xschemrc]
}

proc runner::magic_rc {} {
    return [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
}

# The schematic's own netlist, whose port order Magic reads back
proc runner::netlist_schematic {context log} {
    set name [dict get $context name]
    set folder [file join [dict get $context netlist] schematic]
    set netlist [file join $folder $name.spice]
    file mkdir $folder
    file delete $netlist
    set here [pwd]
    set output [file normalize $log]
    cd [dict get $context schematic]
    set failed [catch {
        exec xschem -n -s -r -x -q --tcl "set top_is_subckt 1" --rcfile [xschem_rc] \
            -o [file normalize [file join $here $folder]] -N $name.spice $name.sch < /dev/null >& $output
    } message]
    cd $here
    if {$failed || ![file isfile $netlist]} {
        fail "netlist $netlist" "xschem wrote none ($message; see $log)"
    }
    if {[regexp -line {^\S*\s+(\S+)\s+IS MISSING} [read_text $netlist] -> missing]} {
        fail "netlist $netlist" "subcircuit $missing is missing"
    }
    return $netlist
}

# Magic's hierarchical extraction with capacitance down to 0.01 fF, as CACE
# gives it for -s pex; the layout is read from GDS with the kit's generated
# cells flattened
proc runner::extract {context folder log} {
    set name [dict get $context name]
    set schematic [file join [dict get $context netlist] schematic $name.spice]
    set netlist [file join [dict get $context netlist] pex $name.spice]
    set layout [file join [dict get $context layout] $name.gds]
    if {![file isfile $layout]} {
        fail "netlist $netlist" "no layout $layout"
    }
    file mkdir [file dirname $netlist] $folder
    file delete $netlist
    set script [join [list \
        "gds flatglob guard_ring_gen*" \
        "gds flatglob vias_gen*" \
        "gds flatglob via_stack*" \
        "gds read $layout" \
        "load $name" \
        "readspice $schematic" \
        "load $name" \
        "select top cell" \
        "expand" \
        "extract path $folder" \
        "extract do unique" \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice cthresh 0.01" \
        "ext2spice -p $folder -o $netlist" \
        "quit -noprompt"] \n]
    set failed [catch {exec magic -dnull -noconsole -rcfile [magic_rc] << $script\n >& $log} message]
    file delete -force $folder
    if {$failed || ![file isfile $netlist] || ![regexp -line "^\\.subckt $name " [read_text $netlist]]} {
        fail "netlist $netlist" "Magic extracted no subcircuit $name ([lindex [split $message \n] 0]; see $log)"
    }
    return $netlist
}

# JOBS

# A job is a list of steps {folder command input output}, run in order, and a
# check that is called when its steps are done. At most LIMIT jobs run at once.
proc runner::run_jobs {jobs limit} {
    variable queue $jobs
    variable active 0
    variable failures {}
    while {[llength $queue] > 0 || $active > 0} {
        while {$active < $limit && [llength $queue] > 0} {
            set queue [lassign $queue job]
            incr active
            next_step [dict get $job label] [dict get $job steps] [dict get $job check]
        }
        if {$active > 0} {
            vwait ::runner::active
        }
    }
    return $failures
}

proc runner::next_step {label steps check} {
    variable active
    variable failures
    if {[llength $steps] == 0} {
        if {[catch {{*}$check} message]} {
            lappend failures $message
        }
        incr active -1
        return
    }
    set steps [lassign $steps step]
    lassign $step folder command input output
    set here [pwd]
    cd $folder
    set failed [catch {
        set pipe [open |[list {*}$command < $input 2> [lindex $command 0]_stderr.out] r]
    } message]
    cd $here
    if {$failed} {
        lappend failures "$label: [lindex $command 0] did not start ($message)"
        incr active -1
        return
    }
    set sink [open [file join $folder $output] w]
    fconfigure $pipe -blocking 0 -translation binary
    fconfigure $sink -translation binary
    fileevent $pipe readable [list runner::drain $pipe $sink $label $command $steps $check]
}

proc runner::drain {pipe sink label command steps check} {
    variable active
    variable failures
    puts -nonewline $sink [read $pipe]
    if {![eof $pipe]} {
        return
    }
    close $sink
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? "status [lindex $code 2]" : $message}]
        lappend failures "$label: [lindex $command 0] exited with $status"
        incr active -1
        return
    }
    next_step $label $steps $check
}

# RUNS

# A run's data file: one row or more, each with a number for every column
proc runner::check_data {where data columns} {
    if {![file isfile $data]} {
        fail $where "ngspice wrote no result [file tail $data]"
    }
    set rows [lsearch -all -inline -not -exact [split [string trim [read_text $data]] \n] {}]
    if {[llength $rows] == 0} {
        fail $where "[file tail $data] is empty"
    }
    foreach row $rows {
        if {[llength $row] != $columns || [lsearch -not -regexp $row {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}] >= 0} {
            fail $where "[file tail $data] holds '$row', not $columns numbers"
        }
    }
}

proc runner::check_netlist {where netlist} {
    if {![file isfile $netlist] || ![regexp -line {^\.end$} [read_text $netlist]]} {
        fail $where "xschem wrote no netlist [file tail $netlist]"
    }
}

# An ngspice parameter: one folder a run, each with its substituted
# template, the symbol as a primitive, its conditions, the kit's start-up
# file and a job that netlists the template and runs ngspice on it
proc runner::ngspice_jobs {context sheet parameter folder} {
    variable reserved
    set where "parameter $parameter"
    set tool [field [dict get $sheet parameters $parameter] tool $where]
    set settings [field $tool ngspice "$where: tool"]
    set template [field $settings template "$where: tool ngspice"]
    set variables [field $settings variables "$where: tool ngspice"]
    set suffix [expr {[dict exists $settings suffix] ? [dict get $settings suffix] : ".data"}]
    if {[dict exists $settings format] && [dict get $settings format] ne "ascii"} {
        fail $where "result format [dict get $settings format] is not ascii"
    }
    set columns [llength $variables]
    set source [file join [dict get $context templates] $template]
    if {![file isfile $source]} {
        fail $where "no template $source"
    }
    if {[file extension $template] ne ".sch"} {
        fail $where "template $template is not an xschem schematic"
    }
    set stem [file rootname $template]
    set name [dict get $context name]
    set symbol [file join [dict get $context schematic] $name.sym]
    if {![file isfile $symbol]} {
        fail $where "no symbol $symbol"
    }
    set spiceinit {}
    if {[dict exists $settings spiceinit_path]} {
        set spiceinit [dict get $settings spiceinit_path]
    } else {
        foreach candidate {spiceinit .spiceinit spinit} {
            set spiceinit [file join $::env(PDK_ROOT) $::env(PDK) libs.tech ngspice $candidate]
            if {[file isfile $spiceinit]} {
                break
            }
        }
    }
    if {![file isfile $spiceinit]} {
        fail $where "no ngspice start-up file $spiceinit"
    }

    file mkdir $folder
    file copy -force $source [file join $folder $template]
    set text [read_text $source]
    set conditions [conditions $sheet $parameter $text]

    # the collated condition takes the inner folders
    set collate {}
    if {[dict exists $settings collate] && [dict get $settings collate] ne {}} {
        set collate [dict get $settings collate]
        regexp {^([^\[]+)\[[0-9:]+\]$} $collate -> collate
        if {![dict exists $conditions $collate]} {
            fail $where "collate names $collate, which the template does not use"
        }
        set inner [dict get $conditions $collate values]
        set conditions [dict remove $conditions $collate]
    }
    set sets [condition_sets $conditions $where]
    set digits [string length [llength $sets]]
    set dut [file normalize [file join [dict get $context netlist] [dict get $context source] $name.spice]]
    if {![file isfile $dut]} {
        fail $where "no netlist under test $dut"
    }
    set primitive [string map {type=subcircuit type=primitive} [read_text $symbol]]
    set fixed [dict create filename $stem templates [file normalize [dict get $context templates]] \
        root [pwd] simpath {} DUT_name $name netlist_source [dict get $context source] jobs 1 N {} \
        DUT_path $dut PDK_ROOT $::env(PDK_ROOT) PDK $::env(PDK) include_DUT $dut]

    set jobs {}
    set index 0
    foreach set $sets {
        set outer [file join $folder [format "run_%0*d" $digits $index]]
        set items [expr {$collate eq {} ? [list {}] : $inner}]
        set item_index 0
        foreach item $items {
            set run [expr {$collate eq {} ? $outer : [file join $outer [format "run_%0*d" $digits $item_index]]}]
            set label "$where: [file join {*}[lrange [file split $run] end-[expr {$collate eq {} ? 0 : 1}] end]]"
            file mkdir $run
            set values {}
            dict for {key condition} $conditions {
                if {$key in $reserved} {
                    dict set values $key [dict get [dict replace $fixed simpath [file normalize $run] N $index] $key]
                } elseif {[dict exists $set $key]} {
                    dict set values $key [dict get $set $key]
                } else {
                    fail $label "condition $key has no value"
                }
            }
            if {$collate ne {}} {
                dict set values $collate $item
            }
            write_text [file join $run conditions.yaml] [conditions_yaml $values [list N jobs $collate]]
            write_text [file join $run $template] [substitute $text $values $conditions $label]
            write_text [file join $run $name.sym] $primitive
            file copy -force $spiceinit [file join $run .spiceinit]

            set libraries "append XSCHEM_LIBRARY_PATH :[file normalize [file join $run $name.sym]] ;\
                append XSCHEM_LIBRARY_PATH :[file normalize [dict get $context templates]] ; set undo_type memory"
            set xschem [list xschem -n -s -r -x -q --tcl $libraries --rcfile [xschem_rc] \
                -o [file normalize $run] -N $stem.spice [file normalize [file join $run $template]]]
            set ngspice [list ngspice --batch $stem.spice]
            set data [file join $run ${stem}_$index$suffix]
            lappend jobs [dict create label $label \
                steps [list [list $run $xschem /dev/null xschem_stdout.out] \
                            [list $run $ngspice /dev/null ngspice_stdout.out]] \
                check [list runner::check_run $label [file join $run $stem.spice] $data $columns]]
            incr item_index
        }
        incr index
    }
    return $jobs
}

proc runner::check_run {label netlist data columns} {
    check_netlist $label $netlist
    check_data $label $data $columns
}

# The layout's bounding box, read by Magic as CACE's magic_area does
proc runner::area_job {context parameter folder} {
    set name [dict get $context name]
    set layout [file normalize [file join [dict get $context layout] $name.gds]]
    if {![file isfile $layout]} {
        fail "parameter $parameter" "no layout $layout"
    }
    file mkdir $folder
    set script [file join $folder magic_input.tcl]
    write_text $script [join [list \
        "gds read $layout" \
        "set toplist \[cellname list top\]" \
        "set numtop \[llength \$toplist\]" \
        "if {\$numtop > 1} {" \
        "   foreach topcell \$toplist {" \
        "      if {\$topcell != \"(UNNAMED)\"} {" \
        "         load \$topcell" \
        "         break" \
        "      }" \
        "   }" \
        "}" \
        "select top cell" \
        "box" \
        "quit -noprompt" ""] \n]
    set magic [list magic -dnull -noconsole -rcfile [magic_rc]]
    return [list [dict create label "parameter $parameter" \
        steps [list [list $folder $magic [file normalize $script] magic_stdout.out]] \
        check [list runner::check_area "parameter $parameter" [file join $folder magic_stdout.out]]]]
}

proc runner::check_area {where log} {
    set pattern {^microns:[ \t]+([0-9.]+)[ \t]*x[ \t]*([0-9.]+)[ \t]+.*[ \t]+([0-9.]+)[ \t]*$}
    if {![file isfile $log] || ![regexp -line $pattern [read_text $log]]} {
        fail $where "Magic printed no 'microns:' line"
    }
}

proc runner::version {command pattern} {
    if {[catch {exec {*}$command < /dev/null 2>@1} text] && $text eq {}} {
        return unknown
    }
    if {[regexp -line $pattern $text -> found]} {
        return $found
    }
    return unknown
}

# MAIN

proc runner::usage {} {
    return "usage: tclsh cace/runner.tcl DATASHEET \[-s pex|schematic\] \[-p PARAMETER ...\] \[-j JOBS\] \[--run-path PATH\]"
}

proc runner::main {arguments} {
    set datasheet {}
    set source pex
    set patterns {}
    set jobs 1
    set run_path {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -s - --source {
                set arguments [lassign $arguments source]
                if {$source ni {pex schematic}} {
                    fail arguments "netlist source '$source' is not pex or schematic"
                }
            }
            -j - --jobs {
                set arguments [lassign $arguments jobs]
                if {![string is integer -strict $jobs] || $jobs < 1} {
                    fail arguments "jobs '$jobs' is not a count\n[usage]"
                }
            }
            --run-path {
                set arguments [lassign $arguments run_path]
            }
            -p - --parameter {
                while {[llength $arguments] > 0 && ![string match -* [lindex $arguments 0]]} {
                    set arguments [lassign $arguments pattern]
                    lappend patterns $pattern
                }
            }
            default {
                if {[string match -* $word] || $datasheet ne {}} {
                    fail arguments "unknown argument '$word'\n[usage]"
                }
                set datasheet $word
            }
        }
    }
    if {$datasheet eq {}} {
        fail arguments [usage]
    }
    set where [expr {[llength $patterns] == 0 ? "the datasheet" : "parameter [join $patterns {, }]"}]

    set sheet [read_datasheet $datasheet $where]
    set names [selected $sheet $patterns]

    # CACE works from the datasheet's root, and so do all paths here
    set root [file normalize [file join [file dirname $datasheet] [expr {[dict exists $sheet paths root] ? [dict get $sheet paths root] : "."}]]]
    cd $root
    if {![info exists ::env(PDK_ROOT)]} {
        fail $where "PDK_ROOT is not set"
    }
    set ::env(PDK) [expr {[dict exists $sheet PDK] ? [dict get $sheet PDK] : $::env(PDK)}]
    set ::env(CACE_ROOT) $root
    set paths [dict get $sheet paths]
    if {$run_path eq {}} {
        set run_path [expr {[dict exists $paths runs] ? [dict get $paths runs] : "runs"}]
    }
    set context [dict create name [dict get $sheet name] source $source \
        schematic [dict get $paths schematic] layout [dict get $paths layout] \
        netlist [dict get $paths netlist] templates [dict get $paths templates]]

    set run [file join $run_path RUN_[clock format [clock seconds] -format %Y-%m-%d_%H-%M-%S]]
    if {[file exists $run]} {
        fail $where "$run exists already"
    }
    file mkdir $run [file join $::env(HOME) .xschem]

    # netlist under test
    netlist_schematic $context [file join $run xschem_schematic.out]
    if {$source eq "pex"} {
        extract $context [file normalize [file join $run extraction]] [file join $run magic_pex.out]
    }

    set queue {}
    set counts {}
    foreach parameter $names {
        set folder [file join $run parameters $parameter]
        set tool [field [dict get $sheet parameters $parameter] tool "parameter $parameter"]
        if {$tool eq "magic_area"} {
            if {$source eq "schematic"} {
                puts "runner: $parameter is skipped on the schematic netlist, as CACE skips it"
                continue
            }
            set added [area_job $context $parameter $folder]
        } elseif {[is_dict $tool] && [dict exists $tool ngspice]} {
            set added [ngspice_jobs $context $sheet $parameter $folder]
        } else {
            fail "parameter $parameter" "tool '$tool' is not one that the runner runs"
        }
        dict set counts $parameter [llength $added]
        lappend queue {*}$added
    }

    set failures [run_jobs $queue $jobs]
    if {[llength $failures] > 0} {
        fail $where "[llength $failures] of [llength $queue] runs failed:\n[join [lsort -dictionary $failures] \n]"
    }

    set record "runner: cace/runner.tcl\ndatasheet: $datasheet\nsource: $source\njobs: $jobs\nruns:\n"
    dict for {parameter count} $counts {
        append record "  $parameter: $count\n"
    }
    append record "tcl: [info patchlevel]\n"
    append record "ngspice: [yaml_scalar [version {ngspice -v} {(ngspice-\S+)}]]\n"
    append record "xschem: [yaml_scalar [version {xschem -v} {(XSCHEM V\S+)}]]\n"
    append record "magic: [yaml_scalar [version {magic --version} {^(\S+)}]]\n"
    write_text [file join $run runner.yaml] $record
    puts "runner: wrote $run, [llength $queue] runs of [dict size $counts] parameters and no verdicts"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {runner::main $argv} message options]} {
        if {[dict get $options -errorcode] ne "RUNNER"} {
            set message [dict get $options -errorinfo]
        }
        puts stderr "runner: $message"
        exit 1
    }
    exit 0
}
