#!/usr/bin/env tclsh
# Liberty tables against fresh runs between their points

source [file join [file dirname [file dirname [file normalize [info script]]]] char char.tcl]
source [file join $char::here verilog.tcl]

namespace eval midpoints {
    # A point misses where the table is off by more than both of these
    variable share 0.05
    variable picoseconds 2.0
    variable tables {cell_rise rise 0 cell_fall fall 0 rise_transition rise 1 fall_transition fall 1}
}

# Return the arithmetic midpoints between neighbours of an index
proc midpoints::between {index} {
    set points {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        lappend points [format %.5g [expr {($low + $high) / 2.0}]]
    }
    return $points
}

# Return {fresh table miss} rows, delays in ns, and the count of misses, for
# one table against fresh figures at the probe points
proc midpoints::compare {table fresh probe_slews probe_loads what} {
    variable share
    variable picoseconds
    set rows {}
    set misses 0
    for {set i 0} {$i < [llength $probe_slews]} {incr i} {
        for {set j 0} {$j < [llength $probe_loads]} {incr j} {
            set simulated [lindex $fresh $i $j]
            if {$simulated eq ""} {
                error "midpoints: $what has no fresh figure at slew [lindex $probe_slews $i] ns, load [lindex $probe_loads $j] pF"
            }
            set read [verilog::lookup $table [lindex $probe_slews $i] [lindex $probe_loads $j] $what]
            set error_ps [expr {($read - $simulated) * 1000}]
            set error_share [expr {($read - $simulated) / abs($simulated)}]
            set miss [expr {abs($error_ps) > $picoseconds && abs($error_share) > $share}]
            incr misses $miss
            lappend rows [list [lindex $probe_slews $i] [lindex $probe_loads $j] $simulated $read $error_ps $error_share $miss]
        }
    }
    return [list $rows $misses]
}

# Return the row with the greatest error in ps among those that miss, or
# among all where none misses
proc midpoints::worst {rows} {
    if {![llength $rows]} {
        error "midpoints: no rows to pick the worst from"
    }
    set pool [lsearch -all -inline -index 6 $rows 1]
    if {![llength $pool]} {
        set pool $rows
    }
    set worst [lindex $pool 0]
    foreach row [lrange $pool 1 end] {
        if {abs([lindex $row 4]) > abs([lindex $worst 4])} {
            set worst $row
        }
    }
    return $worst
}

# Return the timing group of one arc from a Liberty cell group
proc midpoints::timing {library cell_name related} {
    foreach cell [verilog::groups $library cell] {
        if {[lindex $cell 1 0] ne $cell_name} continue
        foreach pin [verilog::groups $cell pin] {
            foreach timing [verilog::groups $pin timing] {
                if {[verilog::attribute $timing related_pin] eq $related} {
                    return $timing
                }
            }
        }
    }
    error "midpoints: the Liberty has no arc of $cell_name from $related"
}

proc midpoints::main {arguments} {
    variable tables
    set names {at12t_inv_1 at12t_buf_2 at12t_nand4_1 at12t_dlyr_m}
    set corner_names [dict keys $char::corners]
    set jobs [exec nproc]
    set out build/lib_midpoints
    while {[llength $arguments]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            --cells {set names $value}
            --corners {set corner_names $value}
            --jobs {set jobs $value}
            default {error "midpoints: unknown option $option"}
        }
    }

    # Run every cell at the midpoints of the library's grid
    set probe_slews [between $char::slews]
    set probe_loads [between $char::loads]
    set options [char::spice_options signoff/at12t.toml]
    set models [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    char::use_probe_grid $probe_slews $probe_loads
    file delete -force $out
    set runs {}
    foreach name $names {
        set cell [dict remove [dict get $char::cells $name] least_low]
        foreach corner_name $corner_names {
            set corner [dict merge [dict get $char::corners $corner_name] [dict create name $corner_name]]
            lassign [char::deck $name $cell $corner [file normalize build/extracted/$name.spice] $models $options] \
                text trials keys
            set folder [file join $out ${name}_$corner_name]
            file mkdir $folder
            set channel [open [file join $folder deck.spice] w]
            puts -nonewline $channel $text
            close $channel
            dict set plan $name,$corner_name [list $cell $corner $trials $keys]
            lappend runs $name,$corner_name [file join $folder deck.spice] [file join $folder ngspice.log]
        }
    }
    char::say "running [expr {[llength $runs] / 3}] decks at [llength $probe_slews] x [llength $probe_loads] midpoints"
    set outputs [spice::run_decks midpoints $runs $jobs $char::tolerated]

    # Compare each delay and transition table with the fresh figures
    set report [list [format "%-14s %-13s %-4s %-16s %7s %9s %10s %10s %9s %8s" \
        cell corner arc table misses "slew ns" "load pF" "fresh ns" "table ns" "error"]]
    set total 0
    foreach corner_name $corner_names {
        set library [verilog::read_liberty lib/at12t_$corner_name.lib]
        foreach name $names {
            lassign [dict get $plan $name,$corner_name] cell corner trials keys
            set values [char::results [dict get $outputs $name,$corner_name] $keys $trials $name $corner_name]
            set fresh [char::tables $name $cell $corner_name $values $trials [dict get $corner vdd]]
            dict for {related arc} [dict get $fresh arcs] {
                set timing [timing $library $name $related]
                foreach {table edge figure} $tables {
                    set grid [lmap row [dict get $arc $edge] {lmap point $row {lindex $point $figure}}]
                    lassign [compare [lindex [verilog::groups $timing $table] 0] $grid $probe_slews $probe_loads \
                        "$name $corner_name $related $table"] rows misses
                    incr total $misses
                    lassign [worst $rows] slew load simulated read error_ps error_share
                    lappend report [format "%-14s %-13s %-4s %-16s %7d %9s %10s %10.4f %10.4f %+8.1f%%" \
                        $name $corner_name $related $table $misses $slew $load $simulated $read [expr {100 * $error_share}]]
                }
            }
        }
    }
    set channel [open [file join $out report.txt] w]
    puts $channel "# Liberty tables against fresh ngspice at the midpoints of their grid, written by"
    puts $channel "# benches/lib_midpoints.tcl; a miss is off by more than 5% and more than 2 ps;"
    puts $channel "# each row gives its worst miss, or its worst point where none misses"
    puts $channel [join $report \n]
    close $channel
    puts [join $report \n]
    char::say "$total points miss; see [file join $out report.txt]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {midpoints::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
