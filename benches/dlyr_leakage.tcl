#!/usr/bin/env tclsh
# Delay cell leakage beside three of the kit's delay gates

source [file join [file dirname [file normalize [info script]]] kit_compare.tcl]

namespace eval dlyr_leakage {
    variable script [file normalize [info script]]
    variable root [file dirname [file dirname $script]]
    variable out build/dlyr_leakage
}

proc dlyr_leakage::say {message} {
    set elapsed [expr {([::tcl::clock::milliseconds] - $kit_compare::started) / 1000.0}]
    puts [format "dlyr_leakage: %s (%.1f s)" $message $elapsed]
    flush stdout
}

proc dlyr_leakage::main {} {
    variable root
    variable out
    cd $root
    set models [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    if {![file isfile $models]} {
        error "dlyr_leakage: no models at $models"
    }
    file delete -force $out
    file mkdir $out

    # netlists: the cell with and without wire resistance, the kit's gate
    set cell [dict get $kit_compare::delay cell]
    set netlists [kit_compare::extract [list $cell [dict get $kit_compare::delay gate]]]
    set dc [kit_compare::extract_dc signoff/at12t.toml [list $cell] [file join $out dc]]
    set cells [kit_compare::delay_cells $netlists $dc $out]

    # one deck for each cell and corner, so that a corner the kit's models
    # cannot simulate stops only its own run
    set jobs {}
    set decks {}
    dict for {corner condition} $kit_compare::corners {
        dict for {side entry} $cells {
            set name ${side}_$corner
            set folder [file join $out $name]
            file mkdir $folder
            set deck [kit_compare::deck [dict merge $condition [dict create name $corner lib $models]] \
                [list $entry] [kit_compare::delay_cycle]]
            set path [file join $folder leakage.spice]
            set channel [open $path w]
            puts -nonewline $channel [dict get $deck text]
            close $channel
            dict set decks $name $deck
            lappend jobs $name $path [file join $folder ngspice.log]
        }
    }
    say "running [llength [dict keys $decks]] decks, one at a time"
    set report [list "Leakage (pW), VDD times the supply current at the operating point" \
        [format "%-8s %-28s %10s %10s %12s" corner cell "A low" "A high" "rise (ns)"]]
    foreach {name path log} $jobs {
        lassign [split $name _] side corner
        set vdd [dict get $kit_compare::corners $corner vdd]
        set label [dict get $cells $side name]
        if {[catch {
            set output [dict get [kit_compare::run_decks [list $name $path $log]] $name]
            set deck [dict get $decks $name]
            set values [kit_compare::parse $output [dict get $deck keys]]
            set figures [dict get [kit_compare::corner_figures $values [dict get $deck instances] $vdd] $label]
        } message]} {
            say "$label at $corner did not run: [lindex [split $message \n] 0]"
            lappend report [format "%-8s %-28s %s" $corner $label "not simulated: [lindex [split $message \n] 0]"]
            continue
        }
        set leak [dict get $figures leakage]
        set rise [dict get $figures arcs A rise_delay]
        lappend report [format "%-8s %-28s %10.4g %10.4g %12.4g" $corner $label \
            [expr {[dict get $leak 0] * 1e12}] [expr {[dict get $leak 1] * 1e12}] [expr {$rise * 1e9}]]
        say "$label at $corner: [lindex $report end]"
    }
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    lappend report "" "run: tclsh benches/dlyr_leakage.tcl on $commit; decks in $out"
    set channel [open [file join $out report.txt] w]
    puts $channel [join $report \n]
    close $channel
    puts [join $report \n]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq $dlyr_leakage::script} {
    if {[catch {dlyr_leakage::main} message]} {
        puts stderr $message
        dlyr_leakage::say "failed"
        exit 1
    }
    dlyr_leakage::say "done"
    exit 0
}
