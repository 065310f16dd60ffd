# Delay cell specification bench tests

source [file join [pwd] schematics dlyr.tcl]
source [file join [pwd] benches dlyr_sizing.tcl]

namespace eval dlyr_bench_test {
    variable bench [file join [pwd] benches dlyr.spice]
    variable schematic [file join [pwd] schematics at12t_dlyr_m.spice]
    variable config [file join [pwd] signoff at12t.toml]
    variable scratch [file join [pwd] build tests dlyr_bench]
    variable corner {section tt vdd 1.8 temps {25}}
    variable delays {dlyr_m_rise_20 dlyr_m_fall dlyr_m_rise_1}
    variable levels {dlyr_m_y_low dlyr_m_y_high}
    variable figures {dlyr_m_rise_ns dlyr_m_fall_over_rise dlyr_m_recovery_pct dlyr_m_low_mv dlyr_m_high_mv}
    variable started [::tcl::clock::milliseconds]
    variable outputs
}

foreach name {PDK_ROOT PDK} default {/opt/pdk sky130A} {
    if {![info exists ::env($name)]} {
        set ::env($name) $default
    }
}

proc dlyr_bench_test::say {message} {
    variable started
    set line [format "dlyr bench: %s (%.1f s)" $message [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]]
    puts [tcltest::outputChannel] $line
    flush [tcltest::outputChannel]
}

proc dlyr_bench_test::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc dlyr_bench_test::contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Return Mn2's length (um) in a delay cell netlist, the sum of its segments
proc dlyr_bench_test::length {text} {
    set total 0.0
    foreach {card length} [regexp -all -inline -line {^XMN2_\d+ .* l=(\S+)} $text] {
        set total [expr {$total + $length}]
    }
    if {$total == 0} {
        error "dlyr bench: no Mn2 segments in the netlist"
    }
    return [format %.3f $total]
}

# Write a run deck as signoff builds one: models, seed, temperature and
# vdd, the cell unless netlist is empty, then the bench
proc dlyr_bench_test::run_deck {name netlist} {
    variable bench
    variable corner
    variable scratch
    set lines [dlyr_sizing::header "dlyr bench run $name" $corner]
    lappend lines ".option seed=1" ".temp 25" ".param vdd=[dict get $corner vdd]"
    if {$netlist ne ""} {
        lappend lines ".include $netlist"
    }
    lappend lines [contents $bench]
    return [write [file join $scratch $name $name.spice] [join $lines \n]]
}

# Run the decks with at most two ngspice at once; the logs lie beside them
proc dlyr_bench_test::simulate {decks} {
    set runs {}
    foreach deck $decks {
        lappend runs [file rootname [file tail $deck]] $deck [file rootname $deck].log
    }
    set spice::ngspice ngspice
    return [spice::run_decks "dlyr bench" $runs 2]
}

# Return name -> text of every "name = value" line, the first word of the value
proc dlyr_bench_test::printed {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(dlyr_\w+)\s*=\s*(\S+)} $line -> name value]} {
            if {[dict exists $found $name]} {
                error "dlyr bench: $name is printed twice"
            }
            dict set found $name $value
        }
    }
    return $found
}

# Return the bench's figures of one run, every one a number
proc dlyr_bench_test::figures {output} {
    variable delays
    variable levels
    variable figures
    set lines [lmap {name value} [printed $output] {string cat "fig " $name " " $value}]
    return [spice::parse "dlyr bench" fig [join $lines \n] [concat $delays $levels $figures]]
}

# Simulate the good runs once: the sizing bench's own deck at the
# schematic's length, the bench on the schematic, and the bench on the
# sizing bench's netlist of that length (junction areas and wiring)
proc dlyr_bench_test::good_runs {} {
    variable outputs
    variable schematic
    variable scratch
    variable corner
    if {[info exists outputs]} {
        return $outputs
    }
    file delete -force $scratch
    set length [length [contents $schematic]]

    # Write the three decks
    set sizing [dlyr_sizing::cell_deck $corner [list [list m $length]]]
    set decks [list [write [file join $scratch sizing sizing.spice] [dict get $sizing text]]]
    lappend decks [run_deck schematic $schematic]
    set netlist [write [file join $scratch stand_in at12t_dlyr_m.spice] [at12t::dlyr::netlist $length \
        -name at12t_dlyr_m -junctions 1 -wiring $dlyr_sizing::wiring]]
    lappend decks [run_deck stand_in $netlist]

    # Run them and read the figures
    say "running the sizing deck and the bench twice at $length um, 2 at once"
    set results [simulate $decks]
    set values [dlyr_sizing::parse sizing [dict get $results sizing] [dict get $sizing keys]]
    set outputs [dict create sizing [dlyr_sizing::cell_figures $values [dict get $sizing edges] 25 m 1.8] \
        edges [dict get $sizing edges] values $values \
        schematic [figures [dict get $results schematic]] stand_in [figures [dict get $results stand_in]]]
    say "good runs read"
    return $outputs
}

# Return the sizing deck's falling delay after the rise that follows 20 ns low
proc dlyr_bench_test::sizing_fall {} {
    set runs [good_runs]
    set index 0
    foreach edge [dict get $runs edges] {
        incr index
        lassign $edge edge_sense time low
        if {$edge_sense eq "fall" && abs($low - 20e-9) < 1e-12} {
            return [dict get $runs values d_t25_m_$index]
        }
    }
    error "dlyr bench: the sizing stimulus has no fall after a 20 ns low phase"
}

# Return "ok" when value lies within share of expected, else both numbers
proc dlyr_bench_test::near {value expected share} {
    if {abs($value - $expected) <= $share * abs($expected)} {
        return ok
    }
    return [format "%.6g, expected %.6g (%+.1f%%)" $value $expected [expr {100 * ($value / $expected - 1)}]]
}

# Printed figures

tcltest::test dlyr-bench-printed {every measure and figure of dlyr_m is printed once, as a number} -body {
    lsort [dict keys [dict get [dlyr_bench_test::good_runs] schematic]]
} -result [lsort [concat $dlyr_bench_test::delays $dlyr_bench_test::levels $dlyr_bench_test::figures]]

tcltest::test dlyr-bench-may-fail {may_fail of the dlyr bench lists exactly the delay measures of the deck} -body {
    set deck [dlyr_bench_test::contents $dlyr_bench_test::bench]
    set measures [lsort [lmap {line name} [regexp -all -inline -line {^\.meas\s+tran\s+(\w+)\s+trig\s} $deck] {set name}]]
    set listed {}
    foreach block [split [string map {[[ \x00} [dlyr_bench_test::contents $dlyr_bench_test::config]] \x00] {
        if {[string match {bench]]*} $block] && [regexp -line {^name = "dlyr"$} $block]
                && [regexp {may_fail = \[([^]]*)\]} $block -> names]} {
            set listed [lsort [lmap {quoted name} [regexp -all -inline {"(\w+)"} $names] {set name}]]
        }
    }
    list [expr {[llength $measures] > 0}] [expr {$listed eq $measures}] $listed
} -result [list 1 1 [lsort $dlyr_bench_test::delays]]

# Second simulation

# The bench on the sizing bench's own netlist against the sizing deck:
# the same circuit and stimulus, so the two must agree closely
tcltest::test dlyr-bench-second-simulation {rise, fall ratio and recovery sign agree with the sizing deck} -body {
    set runs [dlyr_bench_test::good_runs]
    set sizing [dict get $runs sizing]
    set bench [dict get $runs stand_in]
    set rise [dict get $sizing rise_20]
    set ratio [expr {[dlyr_bench_test::sizing_fall] / $rise}]
    set recovery [dict get $sizing recovery]
    dlyr_bench_test::say [format "stand-in netlist: rise %.4f against %.4f ns, fall/rise %.4f against %.4f,\
        recovery %+.3f against %+.3f%%" [dict get $bench dlyr_m_rise_ns] [expr {$rise * 1e9}] \
        [dict get $bench dlyr_m_fall_over_rise] $ratio [dict get $bench dlyr_m_recovery_pct] $recovery]
    list [dlyr_bench_test::near [dict get $bench dlyr_m_rise_ns] [expr {$rise * 1e9}] 0.02] \
        [dlyr_bench_test::near [dict get $bench dlyr_m_fall_over_rise] $ratio 0.05] \
        [expr {[dict get $bench dlyr_m_recovery_pct] * $recovery > 0 ? "ok" : "recovery signs differ"}]
} -result {ok ok ok}

# The sizing bench adds junction areas and 0.5 fF of wiring on every inner
# node, which the committed schematic does not carry
tcltest::test dlyr-bench-schematic-delay {the schematic's rising delay agrees with the sizing deck at its length} -body {
    set runs [dlyr_bench_test::good_runs]
    set rise [expr {[dict get $runs sizing rise_20] * 1e9}]
    set bench [dict get $runs schematic dlyr_m_rise_ns]
    dlyr_bench_test::say [format "schematic: rise %.4f against %.4f ns of the sizing deck" $bench $rise]
    dlyr_bench_test::near $bench $rise 0.02
} -result ok

# Levels

tcltest::test dlyr-bench-levels {the settled levels of the schematic lie within a few mV of the rails} -body {
    set bench [dict get [dlyr_bench_test::good_runs] schematic]
    lmap name {dlyr_m_low_mv dlyr_m_high_mv} {
        set value [dict get $bench $name]
        expr {$value >= 0 && $value < 5 ? "ok" : "$name $value"}
    }
} -result {ok ok}

# Mn6's gate cut leaves S3 high, so Y never rises. The cut gate floats on
# rshunt alone, as it will in the planted layout fault.
tcltest::test dlyr-bench-gate-cut {a cell whose Y never rises prints its levels and no delay} -body {
    set scratch $dlyr_bench_test::scratch
    set text [dlyr_bench_test::contents $dlyr_bench_test::schematic]
    if {[regsub -line {^(XMN6 \S+) A } $text {\1 MN6_CUT } text] != 1} {
        error "dlyr bench: no XMN6 gated by A in the schematic"
    }
    set netlist [dlyr_bench_test::write [file join $scratch gate_cut at12t_dlyr_m.spice] $text]
    set deck [dlyr_bench_test::run_deck gate_cut $netlist]
    dlyr_bench_test::say "running the bench on the schematic with Mn6's gate cut"

    # run_decks refuses the run for its failed measures; the log is still written
    set code [catch {dlyr_bench_test::simulate [list $deck]} message]
    set printed [dlyr_bench_test::printed [dlyr_bench_test::contents [file rootname $deck].log]]
    set high [spice::number "dlyr bench" [dict get $printed dlyr_m_high_mv] dlyr_m_high_mv]
    set low [spice::number "dlyr bench" [dict get $printed dlyr_m_low_mv] dlyr_m_low_mv]
    dlyr_bench_test::say [format "gate cut: low %.4g mV, high %.4g mV" $low $high]
    list $code [string match "*Error: measure*dlyr_m_rise_20*" $message] \
        [dlyr_bench_test::near $high 1800 0.01] [expr {$low >= 0 && $low < 5}] \
        [lmap name {dlyr_m_rise_ns dlyr_m_fall_over_rise dlyr_m_recovery_pct} {dict get $printed $name}] \
        [lmap name $dlyr_bench_test::delays {dict exists $printed $name}]
} -result {1 1 ok 1 {failed failed failed} {0 0 0}}

# Broken inputs

tcltest::test dlyr-bench-missing-cell {a run without the cell's subcircuit fails and prints no figure} -body {
    set deck [dlyr_bench_test::run_deck missing ""]
    dlyr_bench_test::say "running the bench without the cell"
    set code [catch {dlyr_bench_test::simulate [list $deck]} message]
    list $code [string match "*stopped with exit*" $message] \
        [dict size [dlyr_bench_test::printed [dlyr_bench_test::contents [file rootname $deck].log]]]
} -result {1 1 0}

# Bench arithmetic

namespace eval dlyr_bench_test {
    variable stand_in [file join [pwd] tests cases dlyr_bench stand_in.spice]

    # Stand-ins of the ideal cell: delays in ns, lift above VGND and drop
    # below VPWR in mV. A fall slower than the 1 ns low phase must end
    # before the next rise starts, hence rise_1 of slow_fall.
    variable stand_ins {
        longer     {rise_20 2.0 fall 0.1 rise_1 2.1   lift 0  drop 0}
        shorter    {rise_20 2.0 fall 0.1 rise_1 1.9   lift 0  drop 0}
        slow_rise  {rise_20 2.0 fall 0.1 rise_1 2.0   lift 0  drop 0}
        slow_fall  {rise_20 0.1 fall 2.0 rise_1 1.2   lift 0  drop 0}
        levels     {rise_20 2.0 fall 0.1 rise_1 2.0   lift 30 drop 40}
        past_max   {rise_20 2.0 fall 0.1 rise_1 2.104 lift 0  drop 0}
        past_min   {rise_20 2.0 fall 0.1 rise_1 1.896 lift 0  drop 0}
    }
    variable stand_in_outputs
}

# Run the bench once on every stand-in, all in one ngspice, and return
# name -> figures. Each stand-in gets a run deck of its own, which the
# driver sources and runs in turn.
proc dlyr_bench_test::stand_in_runs {} {
    variable stand_in_outputs
    variable stand_ins
    variable stand_in
    variable bench
    variable scratch
    variable corner
    if {[info exists stand_in_outputs]} {
        return $stand_in_outputs
    }
    set folder [file join $scratch stand_ins]
    file delete -force $folder

    # Write one deck per stand-in
    set commands {}
    dict for {name values} $stand_ins {
        set lines [list "* dlyr bench on the $name stand-in" ".param vdd=[dict get $corner vdd]"]
        set params [lmap key {rise_20 fall rise_1} {
            format "stand_in_%s=%.6g" $key [expr {[dict get $values $key] * 1e-9}]
        }]
        foreach key {lift drop} {
            lappend params [format "stand_in_%s=%.6g" $key [expr {[dict get $values $key] * 1e-3}]]
        }
        lappend lines ".param [join $params]" ".include $stand_in" [contents $bench]
        write [file join $folder $name.spice] [join $lines \n]
        lappend commands "echo stand-in $name" "source $name.spice" run
    }

    # Quit at the end, because ngspice -b otherwise runs the last deck a
    # second time, and its param measures then fail
    set driver [write [file join $folder stand_ins.spice] [join [concat \
        [list "* dlyr bench on the ideal stand-ins" .control] $commands [list quit .endc .end]] \n]]
    say "running the bench on [dict size $stand_ins] ideal stand-ins in one ngspice"
    set output [dict get [simulate [list $driver]] stand_ins]

    # Split the output at the markers
    set sections {}
    set name ""
    foreach line [split $output \n] {
        if {[regexp {^stand-in (\w+)\s*$} $line -> name]} {
            dict set sections $name ""
        } elseif {$name ne ""} {
            dict append sections $name $line\n
        }
    }
    set stand_in_outputs {}
    dict for {name values} $stand_ins {
        if {![dict exists $sections $name]} {
            error "dlyr bench: no output for the $name stand-in"
        }
        dict set stand_in_outputs $name [figures [dict get $sections $name]]
    }
    say "stand-ins read"
    return $stand_in_outputs
}

# Compare one stand-in's five figures with the expected ones. A figure
# that should be 0 is allowed 0.01 of its unit, every other one 0.2%.
proc dlyr_bench_test::stand_in_check {name expected} {
    set printed [dict get [stand_in_runs] $name]
    set report {}
    set result {}
    foreach figure {rise_ns fall_over_rise recovery_pct low_mv high_mv} {
        set value [dict get $printed dlyr_m_$figure]
        set target [dict get $expected $figure]
        lappend report [format "%s %.6g" $figure $value]
        set limit [expr {$target == 0 ? 0.01 : 0.002 * abs($target)}]
        if {abs($value - $target) <= $limit} {
            lappend result ok
        } else {
            lappend result [format "%s %.6g, expected %.6g" $figure $value $target]
        }
    }
    say "$name stand-in: [join $report {, }]"
    return $result
}

# Recovery

# 100 * (2.1 - 2.0) / 2.0 = +5
tcltest::test dlyr-bench-stand-in-longer {a rise 5% later after 1 ns low prints recovery +5} -body {
    dlyr_bench_test::stand_in_check longer {rise_ns 2.0 fall_over_rise 0.05 recovery_pct 5 low_mv 0 high_mv 0}
} -result {ok ok ok ok ok}

# 100 * (1.9 - 2.0) / 2.0 = -5
tcltest::test dlyr-bench-stand-in-shorter {a rise 5% earlier after 1 ns low prints recovery -5} -body {
    dlyr_bench_test::stand_in_check shorter {rise_ns 2.0 fall_over_rise 0.05 recovery_pct -5 low_mv 0 high_mv 0}
} -result {ok ok ok ok ok}

# Fall over rise

# 0.1 / 2.0 = 0.05
tcltest::test dlyr-bench-stand-in-slow-rise {rise 2.0 ns and fall 0.1 ns print fall_over_rise 0.05} -body {
    dlyr_bench_test::stand_in_check slow_rise {rise_ns 2.0 fall_over_rise 0.05 recovery_pct 0 low_mv 0 high_mv 0}
} -result {ok ok ok ok ok}

# 2.0 / 0.1 = 20, and 100 * (1.2 - 0.1) / 0.1 = +1100
tcltest::test dlyr-bench-stand-in-slow-fall {rise 0.1 ns and fall 2.0 ns print fall_over_rise 20} -body {
    dlyr_bench_test::stand_in_check slow_fall {rise_ns 0.1 fall_over_rise 20 recovery_pct 1100 low_mv 0 high_mv 0}
} -result {ok ok ok ok ok}

# Levels

tcltest::test dlyr-bench-stand-in-levels {low 30 mV above VGND and high 40 mV below VPWR print 30 and 40} -body {
    dlyr_bench_test::stand_in_check levels {rise_ns 2.0 fall_over_rise 0.05 recovery_pct 0 low_mv 30 high_mv 40}
} -result {ok ok ok ok ok}

# Recovery past its limits

# 100 * (2.104 - 2.0) / 2.0 = +5.2, past the row's +5
tcltest::test dlyr-bench-stand-in-past-max {a rise 5.2% later after 1 ns low prints recovery +5.2} -body {
    dlyr_bench_test::stand_in_check past_max {rise_ns 2.0 fall_over_rise 0.05 recovery_pct 5.2 low_mv 0 high_mv 0}
} -result {ok ok ok ok ok}

# 100 * (1.896 - 2.0) / 2.0 = -5.2, past the row's -5
tcltest::test dlyr-bench-stand-in-past-min {a rise 5.2% earlier after 1 ns low prints recovery -5.2} -body {
    dlyr_bench_test::stand_in_check past_min {rise_ns 2.0 fall_over_rise 0.05 recovery_pct -5.2 low_mv 0 high_mv 0}
} -result {ok ok ok ok ok}
