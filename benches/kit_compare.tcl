#!/usr/bin/env tclsh
# Kit comparison bench

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval kit_compare {
    variable script [file normalize [info script]]
    variable root [file dirname [file dirname $script]]

    # Bench conditions shared by both libraries
    variable load 10e-15
    variable ramp 0.1e-9
    variable first_edge 1e-9
    variable half_period 5e-9
    variable lead 0.5e-9
    variable step 1e-12
    variable rshunt 1e12
    variable level_margin 0.1
    variable load_share 0.98
    variable even 0.05
    variable parallel 2

    # Leakage operating points. A 1 TOhm shunt on every node, or the default
    # 1e-12 S gmin across every junction, passes about 1.8 pA at 1.8 V, as
    # much as the kit's cells leak in some states, so the operating points
    # lift the shunt and lower gmin and abstol. Their currents still balance
    # only to about 2e-16 A whatever abstol, hence the floor.
    variable leak_rshunt 1e30
    variable leak_gmin 1e-18
    variable leak_abstol 1e-18
    variable leak_balance 0.01
    variable leak_floor 1e-15

    # the page names every state that leaks more than this many times the kit's
    variable leak_factor 2

    # Liberty figure quoted beside the simulated one
    variable liberty {
        corner ss base inv_1 state 1
        path {$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib}
    }

    variable ngspice ngspice

    # the page compares the transient's options with this configuration's
    variable signoff_config signoff/at12t.toml

    # Magic's interpreter lacks the clock ensemble, so its command is called directly
    variable started [::tcl::clock::milliseconds]

    variable libraries {
        at12t {prefix at12t_ lef {lef/{cell}.lef}}
        kit   {prefix sky130_fd_sc_hd__ lef {$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef}}
    }
    variable functions {
        inv_1   {inputs A output Y sense invert arcs A side 1}
        buf_2   {inputs A output X sense follow arcs A side 1}
        nand4_1 {inputs {A B C D} output Y sense invert arcs {A D} side 1}
    }
    variable corners {
        tt {section tt vdd 1.8 temp 25}
        ss {section ss vdd 1.6 temp 100}
    }

    # Delay cell against a chain of the kit's delay gates. The chain runs at
    # tt only, because ngspice stops at ss on a BSIM4 parameter check of the
    # gate's long pfet_01v8_hvt (Dsub and Pclm negative in phighvt_model.46).
    # The resets of Mn2's joints act only while A is low, so A makes one
    # unmeasured cycle and is held fully low for rest before each rise, as on
    # the dlyr bench; hold is the time A is fully high.
    variable delay {
        cell at12t_dlyr_m
        gate sky130_fd_sc_hd__dlygate4sd3_1
        stages 3
        chain kit_dlygate4sd3_1_x3
        corner tt
        function {inputs A output Y sense follow arcs A side 1}
        rest 20e-9
        hold 16e-9
    }
}

proc kit_compare::say {message} {
    variable started
    set elapsed [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]
    puts [format "compare: %s (%.1f s)" $message $elapsed]
    flush stdout
}

proc kit_compare::number {text what} {
    return [spice::number kit_compare $text $what]
}

# Load the bench's parts
foreach part {netlists decks measurements page} {
    source [file join [file dirname $kit_compare::script] kit_compare $part.tcl]
}

# Main

proc kit_compare::usage {} {
    return "usage: tclsh benches/kit_compare.tcl ?--netlists DIR? ?--page FILE? ?--out DIR?"
}

proc kit_compare::main {arguments} {
    variable root
    variable started
    variable libraries
    variable functions
    variable corners
    variable liberty
    variable ngspice
    variable delay
    variable parallel

    set netlists ""
    set page_path doc/kit_comparison.rst
    set out build/compare
    foreach {option value} $arguments {
        switch -- $option {
            --netlists {set netlists $value}
            --page {set page_path $value}
            --out {set out $value}
            default {error "kit_compare: unknown option '$option'\n[usage]"}
        }
        if {$value eq ""} {
            error "kit_compare: $option needs a value\n[usage]"
        }
    }
    cd $root
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "kit_compare: $name is not set"
        }
    }
    set pdk [file join $::env(PDK_ROOT) $::env(PDK)]
    set models [file join $pdk libs.tech combined sky130.lib.spice]
    if {![file isfile $models]} {
        error "kit_compare: no models at $models"
    }

    # Gather cells and views
    set names {}
    dict for {base function} $functions {
        dict for {library setting} $libraries {
            lappend names [dict get $setting prefix]$base
        }
    }
    lappend names [dict get $delay cell] [dict get $delay gate]
    if {$netlists eq ""} {
        set netlists [extract $names]
        set source "written by ``signoff extract signoff/at12t.toml`` in this run"
    } else {
        say "taking netlists from $netlists"
        set source "given with --netlists"
    }
    set ours [lsearch -all -inline -glob $names [dict get $libraries at12t prefix]*]
    set dc_folder [extract_dc signoff/at12t.toml $ours [file join $out dc]]
    set pairs {}
    set cells {}
    dict for {base function} $functions {
        set pair {}
        foreach {side library} {ours at12t kit kit} {
            set name [dict get $libraries $library prefix]$base
            set lef [string map [list {{cell}} $name {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} $::env(PDK)] \
                [dict get $libraries $library lef]]
            if {$library eq "at12t"} {
                set size [checked_size $lef [file join build lef $name.lef] $name]
            } else {
                set size [lef_size $lef $name]
            }
            set netlist [file join $netlists $name.spice]
            set own $function
            if {$library eq "at12t"} {
                dict set own dc_name ${name}_dc
                dict set own dc_netlist [file join $dc_folder ${name}_dc.spice]
            }
            set cell [dict merge $own [dict create name $name netlist $netlist \
                size $size area [expr {[lindex $size 0] * [lindex $size 1]}] \
                models [device_models $netlist]]]
            subckt_ports $netlist $name
            dict set pair $side $cell
            lappend cells $cell
        }
        lappend pairs $pair
    }

    # Gather the delay cell and the chain
    set delay_folder [file join $out delay]
    file delete -force $delay_folder
    set delay_pair [delay_cells $netlists $dc_folder $delay_folder]
    set cell [dict get $delay cell]
    set gate [dict get $delay gate]
    set size [checked_size [string map [list {{cell}} $cell] [dict get $libraries at12t lef]] \
        [file join build lef $cell.lef] $cell]
    dict set delay_pair ours size $size
    dict set delay_pair ours area [expr {[lindex $size 0] * [lindex $size 1]}]
    set kit_lef [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} $::env(PDK)] [dict get $libraries kit lef]]
    set size [lef_size $kit_lef $gate]
    dict set delay_pair kit gate_size $size
    dict set delay_pair kit area [expr {[dict get $delay stages] * [lindex $size 0] * [lindex $size 1]}]

    # Read the kit's own Liberty figure
    set base [dict get $liberty base]
    set inputs [dict get $functions $base inputs]
    set state [dict get $liberty state]
    set path [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} $::env(PDK)] [dict get $liberty path]]
    set quote [dict create corner [dict get $liberty corner] \
        cell [dict get $libraries kit prefix]$base inputs $inputs state $state file [file tail $path]]
    dict set quote power [liberty_leakage $path [dict get $quote cell] [liberty_when $inputs $state]]
    say "read [dict get $quote cell] leakage from $path"

    # Write one deck a corner, and one for each side of the delay
    # comparison, whose cycle is far longer; the delay cell's goes first
    # because it runs longest
    set corner [dict get $delay corner]
    set condition [dict merge [dict get $corners $corner] [dict create name $corner lib $models]]
    set runs [list delay/ours [list $condition [list [dict get $delay_pair ours]] [delay_cycle]] \
        delay/kit [list $condition [list [dict get $delay_pair kit]] [delay_cycle]]]
    dict for {corner condition} $corners {
        lappend runs $corner [list [dict merge $condition [dict create name $corner lib $models]] $cells ""]
    }
    set jobs {}
    set decks {}
    foreach {name run} $runs {
        set folder [file join $out $name]
        file delete -force $folder
        file mkdir $folder
        set deck [deck {*}$run]
        set path [file join $folder compare.spice]
        set channel [open $path w]
        puts -nonewline $channel [dict get $deck text]
        close $channel
        dict set decks $name $deck
        lappend jobs $name $path [file join $folder ngspice.log]
        say "wrote $path, [llength [dict get $deck instances]] instances and [llength [dict get $deck keys]] results"
    }

    say "running ngspice on [join [dict keys $decks] {, }], $parallel at once"
    set outputs [run_decks $jobs]
    say "ngspice finished"
    set results {}
    set delay_figures {}
    foreach {name run} $runs {
        set deck [dict get $decks $name]
        set vdd [dict get [lindex $run 0] vdd]
        if {[catch {
            set values [parse [dict get $outputs $name] [dict get $deck keys]]
            set figures [corner_figures $values [dict get $deck instances] $vdd]
            if {[string match delay/* $name]} {
                set instance [lindex [dict get $deck instances] 0]
                set own [dict get $figures [dict get $instance cell]]
                dict set own energy [internal_energy [dict get $own arcs A] [dict get $own leakage] $instance $vdd]
                dict set delay_figures [file tail $name] $own
            } else {
                dict set results $name $figures
            }
        } message]} {
            error "$message\nsee [file join $out $name] for the deck, its log and ngspice.err"
        }
        say "$name: every result read and checked"
    }

    # Write the page
    lassign [git_commit $page_path] commit dirty
    set version [lindex [regexp -inline {ngspice-\S+} [exec $ngspice -v 2>@1]] 0]
    if {$version eq ""} {
        error "kit_compare: $ngspice -v names no version"
    }
    set run [dict create \
        command "tclsh benches/kit_compare.tcl[expr {[llength $arguments] ? " [join $arguments]" : ""}]" \
        commit $commit dirty $dirty \
        simulator "$version, one thread a run, $parallel runs at once" \
        models "libs.tech/combined/sky130.lib.spice of $::env(PDK)" \
        netlists "[file join $netlists CELL.spice], $source; for leakage [file join $out dc CELL_dc.spice], written by ``signoff extract`` without wire resistance; the chain of [dict get $delay gate] in [file join $delay_folder [dict get $delay chain].spice]" \
        time [format "%.0f s" [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]] \
        folders [join [lmap name [dict keys $decks] {string cat $out/$name}] ", "]]
    set text [page $pairs $results $run $quote [dict create \
        corner [dict get $delay corner] stages [dict get $delay stages] gate [dict get $delay gate] \
        ours [dict get $delay_pair ours] kit [dict get $delay_pair kit] figures $delay_figures]]
    set channel [open $page_path w]
    puts -nonewline $channel $text
    close $channel
    say "wrote $page_path"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq $kit_compare::script} {
    if {[catch {kit_compare::main $::argv} message]} {
        puts stderr $message
        kit_compare::say "failed"
        exit 1
    }
    kit_compare::say "done"
    exit 0
}
