namespace eval tsense_tolerance {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable benches {
        temp {runs {ff} figures {slope_err_pct trim_error_c}}
        supply {runs {ff_temp_25 ff_temp_37 ff_temp_45} figures {shift_c}}
    }
    variable limits {slope_err_pct 3.0 trim_error_c 1.0 shift_c 0.5}
    variable limit_text {slope_err_pct "±3 %" trim_error_c "±1 °C" shift_c "0.5 °C"}
    variable units {slope_err_pct % trim_error_c °C shift_c °C}
}
source [file join $tsense_tolerance::root studies pnp_array tolerance.tcl]

proc tsense_tolerance::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc tsense_tolerance::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Reads the named figures from the "name = value" lines that figures.py prints.
proc tsense_tolerance::read_figures {text names} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+) = (.*?)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "$name is not a number: '$value'"
        }
        if {[dict exists $figures $name]} {
            error "$name is printed twice"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no $name in the figures"
        }
    }
    return $figures
}

proc tsense_tolerance::set_options {deck options} {
    set count [regsub -all -line {^(\.option.*) reltol=\S+ vntol=\S+(.*)$} $deck "\\1 $options\\2" deck]
    if {$count == 0} {
        error "no option line with reltol and vntol"
    }
    if {$count > 1} {
        error "$count option lines with reltol and vntol"
    }
    return $deck
}

# tolerance::agrees holds the slope row's 3 % alone, and each figure here has
# a limit of its own.
proc tsense_tolerance::agrees {difference limit} {
    return [expr {$difference <= $::tolerance::agreement * $limit + 1e-12}]
}

# For each figure, the largest difference over its runs and the run it is on.
proc tsense_tolerance::differences {first second} {
    set worst {}
    dict for {figure runs} $first {
        if {![dict exists $second $figure]} {
            error "no $figure in the second set"
        }
        dict set worst $figure [tolerance::compare $runs [dict get $second $figure]]
    }
    return $worst
}

proc tsense_tolerance::largest {shares} {
    set worst -1.0
    set worst_figure ""
    dict for {figure share} $shares {
        if {$share > $worst} {
            set worst $share
            set worst_figure $figure
        }
    }
    return [list $worst_figure $worst]
}

# Each difference as a share of its figure's limit.
proc tsense_tolerance::shares {differences} {
    variable limits
    set shares {}
    dict for {figure worst} $differences {
        dict set shares $figure [expr {[lindex $worst 0] / [dict get $limits $figure]}]
    }
    return $shares
}

proc tsense_tolerance::check_userinit {folder} {
    set path [file join $folder .spiceinit]
    if {![file isfile $path]} {
        error "no .spiceinit in $folder"
    }
    if {![regexp -line {^set num_threads=1\s*$} [read_text $path]]} {
        error "$path does not set num_threads=1"
    }
}

# Unlike tolerance::rerun, the copy loses signoff's data files, so that a
# rerun which writes none cannot read them back, and the log is searched,
# because ngspice exits 0 after an error in a control block.
proc tsense_tolerance::rerun {source folder options userinit} {
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy $source $folder
    foreach path [glob -nocomplain -directory $folder *.dat *.log] {
        file delete $path
    }
    write_text $folder/run.sp [set_options [read_text $folder/run.sp] $options]

    set status [catch {
        exec env SPICE_USERINIT_DIR=[file normalize $userinit] OMP_NUM_THREADS=1 \
            sh -c {cd "$1" && exec ngspice -b run.sp} sh $folder 2>@1
    } output]
    write_text $folder/run.log $output
    if {$status || [regexp -line -nocase \
            {^\s*(error|fatal)\M|simulation\(s\) aborted|timestep too small|undefined parameter} $output]} {
        error "ngspice failed in $folder: [string range $output end-400 end]"
    }
}

proc tsense_tolerance::figures {bench folder names} {
    variable root
    if {[catch {exec python3 [file join $root benches tsense figures.py] $bench $folder 2>@1} output]} {
        error "figures.py $bench failed in $folder: $output"
    }
    return [read_figures $output $names]
}

proc tsense_tolerance::run_label {name} {
    regsub {^(\w+)_temp_(\S+)$} $name {\1, \2 °C} name
    return $name
}

proc tsense_tolerance::difference_unit {figure} {
    variable units
    return [string map {% points} [dict get $units $figure]]
}

proc tsense_tolerance::setting_label {options} {
    regsub {^reltol=(\S+) vntol=(\S+)$} $options {reltol \1, vntol \2} options
    return $options
}

proc tsense_tolerance::run {} {
    variable root
    variable benches
    variable limits
    variable limit_text
    variable units

    cd $root
    set results {}
    dict for {bench about} $benches {
        set names [dict get $about figures]
        catch {exec signoff sim signoff/tsense.toml $bench --schematic --corner ff --samples 0 2>@1} output
        if {![regexp {runs in (\S+)} $output -> runs]} {
            error "signoff sim $bench did not say where its runs are:\n$output"
        }
        set userinit [file join [file dirname $runs] spice]
        check_userinit $userinit

        foreach name [dict get $about runs] {
            set source [file join $runs $bench $name]
            if {![file isdirectory $source]} {
                error "no run folder $source"
            }
            if {![file isfile $source/post.log]} {
                error "no post.log in $source"
            }
            set signed [read_figures [read_text $source/post.log] $names]
            dict for {figure value} $signed {
                dict set results signoff $figure $name $value
            }
            dict for {setting options} $::tolerance::settings {
                set folder build/tolerance/tsense/$bench/$name/$setting
                rerun $source $folder $options $userinit
                dict for {figure value} [figures $bench $folder $names] {
                    dict set results $setting $figure $name $value
                }
            }
        }
    }

    # comparison
    set worst [differences [dict get $results configured] [dict get $results tight]]
    set shares [shares $worst]
    set agreed 1
    dict for {figure difference} $worst {
        if {![agrees [lindex $difference 0] [dict get $limits $figure]]} {
            set agreed 0
        }
    }
    lassign [largest $shares] worst_figure worst_share
    lassign [largest [shares [differences [dict get $results default] [dict get $results tight]]]] \
        default_figure default_share
    lassign [largest [shares [differences [dict get $results signoff] [dict get $results configured]]]] \
        signed_figure signed_share
    set verdict [expr {$agreed ? "meets" : "does not meet"}]
    set version [lindex [regexp -inline {ngspice-\d+} [exec ngspice -v]] 0]
    set commit [string trim [exec git rev-parse --short HEAD]]
    set agreement [expr {round($::tolerance::agreement * 100)}]

    # report
    set report [list \
        "Solver tolerance of the front end's temp and supply benches" \
        "===========================================================" "" \
        "The front end tsense is checked here on its schematic. The temp bench steps" \
        "the temperature from 0 to 55 °C and reads the slope of VBE - VBE8 and the" \
        "reading error after a one-point trim. The supply bench steps VDD from 1.6 to" \
        "2.0 V at 25, 37 and 45 °C and reads the largest change of the reading. The" \
        "decks of both benches at the fast corner, nominal and without a mismatch" \
        "sample, as ``signoff sim`` left them, were run again in ngspice with the" \
        "default solver tolerances of ngspice, with the configured ones and with ten" \
        "times tighter ones. Design review finding 1 asks that the configured and the" \
        "tight figures agree within $agreement % of each figure's limit." "" \
        ".. list-table:: Figures at ff" "   :header-rows: 1" "" \
        "   * - figure" "     - run" "     - signoff sim"]
    dict for {setting options} $::tolerance::settings {
        lappend report "     - [setting_label $options]"
    }
    lappend report "     - configured minus tight"
    dict for {figure runs} [dict get $results configured] {
        dict for {name configured} $runs {
            set tight [dict get $results tight $figure $name]
            lappend report "   * - $figure ([dict get $units $figure])" "     - [run_label $name]" \
                [format "     - %.4f" [dict get $results signoff $figure $name]] \
                [format "     - %.4f" [dict get $results default $figure $name]] \
                [format "     - %.4f" $configured] [format "     - %.4f" $tight] \
                [format "     - %.5f" [expr {$configured - $tight}]]
        }
    }
    lappend report "" \
        ".. list-table:: Largest configured-minus-tight difference of each figure" "   :header-rows: 1" "" \
        "   * - figure" "     - limit" "     - largest difference" "     - on run" \
        "     - share of the limit" "     - agreement"
    dict for {figure difference} $worst {
        lassign $difference value name
        set limit [dict get $limits $figure]
        lappend report "   * - $figure" "     - [dict get $limit_text $figure]" \
            [format "     - %.5f %s" $value [difference_unit $figure]] "     - [run_label $name]" \
            [format "     - %.3f %%" [expr {100 * [dict get $shares $figure]}]] \
            [format "     - %.3f %s" [expr {$::tolerance::agreement * $limit}] [difference_unit $figure]]
    }
    lassign [dict get $worst $worst_figure] worst_value worst_run
    lappend report "" \
        "The largest difference between the configured and the tight run is" \
        "[format %.5f $worst_value] [difference_unit $worst_figure] on $worst_figure at [run_label $worst_run]." \
        "That is [format %.3f [expr {100 * $worst_share}]] % of its [dict get $limit_text $worst_figure] limit, which $verdict the" \
        "agreement of finding 1. The default tolerances move the figures by up to" \
        "[format %.1f [expr {100 * $default_share}]] % of their limits, the most on $default_figure." ""
    if {$signed_share == 0} {
        lappend report \
            "The reruns at the configured tolerances give the same figures as" \
            "signoff's own post logs of the same decks, to the six digits that" \
            "figures.py prints." ""
    } else {
        lappend report \
            "The reruns at the configured tolerances differ from the figures in" \
            "signoff's own post logs of the same decks by up to" \
            "[format %.3f [expr {100 * $signed_share}]] % of a limit, on $signed_figure. That difference" \
            "does not enter the comparison above, which is made between reruns alone." ""
    }
    lappend report \
        "Generated by studies/tsense/tolerance.tcl at commit $commit with $version."
    write_text doc/tsense_tolerance.rst "[join $report \n]\n"
    puts "tsense tolerance: largest difference [format %.3f [expr {100 * $worst_share}]] % of the limit\
on $worst_figure, $verdict $agreement % of the limit"
    return $agreed
}

if {[info script] eq $::argv0} {
    if {[catch {tsense_tolerance::run} agreed]} {
        puts stderr "tsense tolerance: $agreed"
        exit 1
    }
    exit [expr {!$agreed}]
}
