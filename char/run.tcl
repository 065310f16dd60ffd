#!/usr/bin/env tclsh
# at12t characterisation run

source [file join [file dirname [file normalize [info script]]] char.tcl]
source [file join $char::here liberty.tcl]

proc char::usage {} {
    return "usage: tclsh char/run.tcl ?--cells LIST? ?--corners LIST? ?--netlists DIR? ?--lef PATTERN? ?--out DIR? ?--work DIR? ?--jobs N? ?--config FILE?"
}

proc char::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "char: nproc did not give the core count: $count"
    }
    return $count
}

# Return {name deck log} runs, the slowest first, and set each run's trials
proc char::write_decks {names corner_names netlists work models options} {
    variable cells
    variable corners
    variable plan
    set runs {}
    foreach name $names {
        set cell [dict get $cells $name]
        set netlist [file normalize [file join $netlists $name.spice]]
        foreach corner_name $corner_names {
            set corner [dict merge [dict get $corners $corner_name] [dict create name $corner_name]]
            if {[dict exists $cell physical]} {
                set made [physical_deck $name $corner $netlist $models $options]
            } else {
                set made [deck $name $cell $corner $netlist $models $options]
            }
            lassign $made text trials keys
            set folder [file join $work ${name}_$corner_name]
            file mkdir $folder
            set path [file join $folder deck.spice]
            set channel [open $path w]
            puts -nonewline $channel $text
            close $channel
            dict set plan $name,$corner_name [dict create trials $trials keys $keys]
            lappend runs [list [llength $trials] $name,$corner_name $path [file join $folder ngspice.log]]
        }
    }
    return [concat {*}[lmap run [lsort -integer -decreasing -index 0 $runs] {lrange $run 1 end}]]
}

proc char::main {arguments} {
    variable cells
    variable corners
    variable plan
    variable root
    set names [dict keys $cells]
    set corner_names [dict keys $corners]
    set netlists build/extracted
    set lef_pattern {lef/{cell}.lef}
    set out build/lib
    set work build/char
    set jobs ""
    set config signoff/at12t.toml
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {![llength $arguments]} {
            error "char: $option needs a value\n[usage]"
        }
        set arguments [lassign $arguments value]
        switch -- $option {
            --cells {set names $value}
            --corners {set corner_names $value}
            --netlists {set netlists $value}
            --lef {set lef_pattern $value}
            --out {set out $value}
            --work {set work $value}
            --jobs {set jobs $value}
            --config {set config $value}
            default {error "char: unknown option $option\n[usage]"}
        }
    }
    foreach name $names {
        if {![dict exists $cells $name]} {
            error "char: no cell $name; the library has [join [dict keys $cells] {, }]"
        }
    }
    foreach corner_name $corner_names {
        if {![dict exists $corners $corner_name]} {
            error "char: no corner $corner_name; the library has [join [dict keys $corners] {, }]"
        }
    }
    if {$jobs eq ""} {
        set jobs [cores]
    } elseif {![string is integer -strict $jobs] || $jobs < 1} {
        error "char: --jobs must be a whole number of at least 1, not '$jobs'"
    }

    # Check every input before the first run
    set models [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    if {![file isfile $models]} {
        error "char: no combined models at $models"
    }
    set options [spice_options $config]
    set areas {}
    foreach name $names {
        set lef [string map [list \{cell\} $name] $lef_pattern]
        lassign [spice::lef_size char $lef $name] width height
        dict set areas $name [expr {$width * $height}]
        spice::read_text char [file join $netlists $name.spice] "extracted netlist of $name"
    }

    # Run every deck
    file delete -force $work
    file mkdir $work $out
    set runs [write_decks $names $corner_names $netlists $work $models $options]
    say "running [expr {[llength $runs] / 3}] decks, [llength $names] cells at\
        [llength $corner_names] corners, $jobs at a time"
    set outputs [simulate $runs $jobs $plan]
    say "decks done"

    # Write one Liberty file for each corner
    set source "[file join $netlists CELL.spice] (signoff extract, options \"$options\")"
    set report {}
    foreach corner_name $corner_names {
        set corner [dict get $corners $corner_name]
        set entries {}
        foreach name $names {
            set run [dict get $plan $name,$corner_name]
            set values [results [dict get $outputs $name,$corner_name] [dict get $run keys] \
                [dict get $run trials] $name $corner_name]
            set tables [tables $name [dict get $cells $name] $corner_name $values \
                [dict get $run trials] [dict get $corner vdd]]
            dict set entries $name [list [dict get $cells $name] [dict get $areas $name] $tables]
            if {[dict exists $tables least_low]} {
                set load [dict get $cells $name least_low load]
                dict for {slew found} [dict get $tables least_low] {
                    lassign $found time miss
                    if {$miss eq ""} {
                        set miss "none"
                        say [format "%s at %s, slew %s ns: every pulse followed down to %.3f ns" \
                            $name $corner_name $slew $time]
                    } else {
                        set miss [format %.3f $miss]
                        say [format "%s at %s, slew %s ns: least low time %.3f ns (%s ns is not followed)" \
                            $name $corner_name $slew $time $miss]
                    }
                    lappend report [format "%-14s %-14s %8s %8s %8.3f %8s" $name $corner_name $slew $load $time $miss]
                }
            }
        }
        set path [file join $out at12t_$corner_name.lib]
        set channel [open $path w]
        puts -nonewline $channel [liberty $corner_name $corner $entries $source]
        close $channel
        say "wrote $path"
    }
    if {[llength $report]} {
        set path [file join $out at12t_least_low.txt]
        set channel [open $path w]
        puts $channel "# Least low time of each delay cell's input, written by char/run.tcl: at each"
        puts $channel "# input slew (ns) and load (pF), the narrowest low pulse (ns, 50% to 50%) after"
        puts $channel "# which the next rise comes within [format %g [expr {100 * $char::least_low_share}]]% of its delay after 20 ns low, and the"
        puts $channel "# widest swept pulse that misses (none: every pulse that fits the ramp is followed)"
        puts $channel [format "%-14s %-14s %8s %8s %8s %8s" cell corner slew load time miss]
        puts $channel [join $report \n]
        close $channel
        say "wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
