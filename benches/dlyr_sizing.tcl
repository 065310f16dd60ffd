#!/usr/bin/env tclsh
# Delay cell sizing bench

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval dlyr_sizing {
    variable script [file normalize [info script]]
    variable root [file dirname [file dirname $script]]

    # Stimulus. A rises from the operating point (settled start), then
    # after low phases of 20 ns, 1 ns and 0.3 ns; every high phase lasts
    # long enough for the slowest cell at ss to settle.
    variable load 10e-15
    variable ramp 0.1e-9
    variable start 0.5e-9
    variable high 16e-9
    variable lows {20e-9 1e-9 0.3e-9}
    variable lead 0.05e-9
    variable step 20e-12
    variable rshunt 1e12
    variable wiring 0.5e-15

    # One chain of at12t_nand4_1 through D, read at each length. Each stage
    # switches in about 60 ps, and ngspice's error control lets a 20 ps
    # step read a 22-stage chain 1.5% slow, hence the shorter step.
    variable stages {22 42}
    variable chain_step 5e-12

    # Mn2 lengths of the sweep (um); the longest is the longest drawable
    variable lengths {0.15 0.6 1 1.5 2.5 3.5 4.5 5.5 7 8.5 10}

    # Each chain runs about a third longer than its slowest 42 stages, and
    # its last stage must have settled at the end
    variable corners {
        tt {section tt vdd 1.8 temps {25 125} chain_stop 4e-9}
        ss {section ss vdd 1.6 temps {100 -40} chain_stop 6e-9}
        ff {section ff vdd 1.95 temps {-40} chain_stop 3e-9}
    }
    variable track_temps {-40 0 25 50 75 100 125}
    variable reference {tt 25}

    # Limits at schematic level
    variable limits {
        fixed_rise  {max 0.7e-9}
        reach       {min 4.2e-9}
        fall_ratio  {max 0.333}
        high_level  {max 0.05}
        low_level   {max 0.05}
        recovery    {min -5 max 5}
        settled     {min -1 max 1}
        track_22       {min -10 max 10 temps {25 50 75 100 125}}
        track_42       {min -10 max 10 temps {25 50 75 100 125}}
        track_22_cold  {min -10 max 10 temps {-40 0}}
        track_42_cold  {min -10 max 10 temps {-40 0}}
        corner_22   {min -10 max 10}
        corner_42   {min -10 max 10}
    }

    variable ngspice ngspice
    variable started [::tcl::clock::milliseconds]
}

proc dlyr_sizing::say {message} {
    variable started
    set elapsed [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]
    puts [format "sizing: %s (%.1f s)" $message $elapsed]
    flush stdout
}

proc dlyr_sizing::si {value} {
    return [format %.6g $value]
}

proc dlyr_sizing::number {text what} {
    return [spice::number sizing $text $what]
}

# Stimulus

# Return {points edges}: the PWL points of A and a list of {edge time low}
# for each input edge, low being the low phase before a rise (0 for the
# first rise, from the operating point)
proc dlyr_sizing::stimulus {vdd} {
    variable ramp
    variable start
    variable high
    variable lows
    set time $start
    set points [list 0 0]
    set edges {}
    foreach low [concat 0 $lows] {
        set time [expr {$time + $low}]
        lappend points $time 0 [expr {$time + $ramp}] $vdd
        lappend edges [list rise $time $low]
        set time [expr {$time + $ramp + $high}]
        lappend points $time $vdd [expr {$time + $ramp}] 0
        lappend edges [list fall $time $low]
        set time [expr {$time + $ramp}]
    }
    return [list $points $edges]
}

# Decks

proc dlyr_sizing::header {title corner} {
    variable rshunt
    set lib [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    if {![file isfile $lib]} {
        error "sizing: no combined models at $lib"
    }
    return [list "* $title" ".lib $lib [dict get $corner section]" \
        ".option rshunt=[si $rshunt]"]
}

# Return {text keys}. cells is a list of {label length}.
proc dlyr_sizing::cell_deck {corner cells {override {}}} {
    variable load
    variable lead
    variable step
    variable wiring
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    lassign [stimulus $vdd] points edges
    set stop [expr {[lindex $edges end 1] + 2e-9}]

    set lines [header "at12t delay cell sizing, corner [dict get $corner section]" $corner]
    lappend lines "vpwr vpwr 0 [si $vdd]" "va a 0 dc 0 pwl([join [lmap value $points {si $value}]])" ""
    foreach cell $cells {
        lassign $cell label length
        lappend lines [string trimright [at12t::dlyr::netlist $length -name dlyr_$label \
            -junctions 1 -wiring $wiring -override $override]]
        lappend lines "x$label a y$label vpwr 0 vpwr 0 dlyr_$label" "c$label y$label 0 [si $load]" ""
    }

    # Delays and levels, each edge in its own window
    lappend lines ".control" "set num_threads=1"
    set keys {}
    foreach temp [dict get $corner temps] {
        lappend lines "option temp=$temp" "tran [si $step] [si $stop]"
        foreach cell $cells {
            set label [lindex $cell 0]
            set index 0
            foreach edge $edges {
                lassign $edge sense time
                incr index
                set from [si [expr {$time - $lead}]]
                set key t${temp}_${label}_$index
                lappend lines "meas tran d_$key trig v(a) val=[si $half] $sense=1 td=$from\
                    targ v(y$label) val=[si $half] $sense=1 td=$from"
                lappend lines "meas tran v_$key find v(y$label) at=$from"
                lappend lines "echo \"dly d_$key \$&d_$key\"" "echo \"dly v_$key \$&v_$key\""
                lappend keys d_$key v_$key
            }

            # Highest voltage on Mn2's string, reported only
            set count [llength [at12t::dlyr::segments [lindex $cell 1]]]
            set nodes [list n3 n2]
            for {set joint 1} {$joint < $count} {incr joint} {
                lappend nodes j$joint
            }
            foreach node $nodes {
                set key p_t${temp}_${label}_$node
                lappend lines "meas tran $key max v(x$label.$node)" "echo \"dly $key \$&$key\""
                lappend keys $key
            }
        }
    }
    lappend lines "echo \"dly end 1\"" ".endc" ".end"
    lappend keys end
    return [dict create text [join $lines \n]\n keys $keys edges $edges]
}

proc dlyr_sizing::chain_deck {corner nand4} {
    variable stages
    variable ramp
    variable start
    variable chain_step
    set chain_stop [dict get $corner chain_stop]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set lines [header "at12t nand4_1 chain, corner [dict get $corner section]" $corner]
    lappend lines ".include $nand4" "vpwr vpwr 0 [si $vdd]" \
        "va a 0 dc 0 pwl(0 0 [si $start] 0 [si [expr {$start + $ramp}]] [si $vdd])" ""

    # Each stage switches on D with A, B and C high; one more stage loads the last
    set last [lindex [lsort -integer $stages] end]
    set previous a
    for {set stage 1} {$stage <= $last + 1} {incr stage} {
        lappend lines "xc$stage vpwr vpwr vpwr $previous c$stage vpwr 0 vpwr 0 at12t_nand4_1"
        set previous c$stage
    }
    lappend lines "" ".control" "set num_threads=1"
    set keys {}
    foreach temp [dict get $corner temps] {
        lappend lines "option temp=$temp" "tran [si $chain_step] [si $chain_stop]"
        foreach count $stages {
            set key t${temp}_$count
            set sense [expr {$count % 2 ? "fall" : "rise"}]
            lappend lines "meas tran d_$key trig v(a) val=[si $half] rise=1 targ v(c$count) val=[si $half] $sense=1" \
                "meas tran v_$key find v(c$count) at=[si $chain_stop]" \
                "echo \"dly d_$key \$&d_$key\"" "echo \"dly v_$key \$&v_$key\""
            lappend keys d_$key v_$key
        }
    }
    lappend lines "echo \"dly end 1\"" ".endc" ".end"
    lappend keys end
    return [dict create text [join $lines \n]\n keys $keys]
}

# Run ngspice

# Run each {name deck} with at most jobs ngspice at once, the log and the
# standard error beside the deck, and return name -> output
proc dlyr_sizing::run_decks {runs jobs} {
    variable ngspice
    set spice::ngspice $ngspice
    set triples {}
    foreach {name deck} $runs {
        lappend triples $name $deck [file rootname $deck].log
    }
    return [spice::run_decks sizing $triples $jobs]
}

# Return key -> value from the "dly KEY VALUE" lines of one run
proc dlyr_sizing::parse {run output keys} {
    return [spice::parse sizing dly $output $keys "run $run"]
}

# Figures

# Return the figures of one cell at one temperature: rise delays from a
# settled start and after each low phase, in the stimulus's order, the
# slowest fall, and the output levels read before each edge. A 0.3 ns low
# phase leaves the output no time to settle, so its level is not read.
proc dlyr_sizing::cell_figures {values edges temp label vdd} {
    set rises {}
    set falls {}
    set highs {}
    set lows {}
    set index 0
    foreach edge $edges {
        lassign $edge sense time low
        incr index
        set key t${temp}_${label}_$index
        set delay [dict get $values d_$key]
        set level [dict get $values v_$key]
        if {$delay <= 0} {
            error [format "sizing: %s at %s C: %s delay after %g ns low is %.4g ns, not positive" \
                $label $temp $sense [expr {$low * 1e9}] [expr {$delay * 1e9}]]
        }
        if {$sense eq "rise"} {
            lappend rises $delay
            if {$low == 0 || $low >= 1e-9} {
                lappend lows [expr {abs($level)}]
            }
        } else {
            lappend falls $delay
            lappend highs [expr {abs($vdd - $level)}]
        }
    }
    if {[llength $rises] != 4} {
        error "sizing: $label has [llength $rises] rising edges, not 4"
    }
    lassign $rises settled long short shortest
    set fall [lindex [lsort -real $falls] end]
    return [dict create \
        rise_settled $settled rise_20 $long rise_1 $short rise_03 $shortest \
        fall $fall fall_ratio [expr {$fall / $long}] \
        high_level [lindex [lsort -real $highs] end] low_level [lindex [lsort -real $lows] end] \
        settled [expr {100 * ($settled / $long - 1)}] \
        recovery [expr {100 * ($short / $long - 1)}] \
        recovery_03 [expr {100 * ($shortest / $long - 1)}] \
        joint_peak [peak $values p_t${temp}_${label}_]]
}

# Return the highest of the values whose keys start with prefix
proc dlyr_sizing::peak {values prefix} {
    set found {}
    dict for {key value} $values {
        if {[string equal -length [string length $prefix] $key $prefix]} {
            lappend found $value
        }
    }
    if {![llength $found]} {
        error "sizing: no values named $prefix*"
    }
    return [lindex [lsort -real $found] end]
}

# Return the row of least and of greatest value of key, as {least greatest}.
# rows is a list of dicts.
proc dlyr_sizing::extremes {rows key} {
    if {![llength $rows]} {
        error "sizing: no rows to pick the extremes of $key from"
    }
    set least [lindex $rows 0]
    set greatest $least
    foreach row [lrange $rows 1 end] {
        if {[dict get $row $key] < [dict get $least $key]} {
            set least $row
        }
        if {[dict get $row $key] > [dict get $greatest $key]} {
            set greatest $row
        }
    }
    return [list $least $greatest]
}

# Return the length (um) at which the delay reaches target, interpolated
# through the three sweep points nearest it that share Mn2's segment
# count. points is a list of {length delay}, delay rising with length.
proc dlyr_sizing::match_length {points target} {
    set points [lsort -real -index 0 $points]
    set below ""
    for {set index 0} {$index < [llength $points] - 1} {incr index} {
        lassign [lindex $points $index] l0 d0
        lassign [lindex $points $index+1] l1 d1
        if {$d1 <= $d0} {
            error [format "sizing: delay falls from %.4g ns at %g um to %.4g ns at %g um" \
                [expr {$d0 * 1e9}] $l0 [expr {$d1 * 1e9}] $l1]
        }
        if {$d0 <= $target && $target <= $d1} {
            set below $index
        }
    }
    if {$below eq ""} {
        error [format "sizing: %.4g ns lies outside the sweep's %.4g to %.4g ns" [expr {$target * 1e9}] \
            [expr {[lindex $points 0 1] * 1e9}] [expr {[lindex $points end 1] * 1e9}]]
    }
    set count [llength [at12t::dlyr::segments [lindex $points $below 0]]]
    if {[llength [at12t::dlyr::segments [lindex $points $below+1 0]]] != $count} {
        error [format "sizing: %.4g ns lies between segment counts, at %g and %g um" \
            [expr {$target * 1e9}] [lindex $points $below 0] [lindex $points $below+1 0]]
    }

    # Take a third point of the same count on the nearer side
    set near {}
    foreach index [list [expr {$below - 1}] [expr {$below + 2}]] {
        if {$index >= 0 && $index < [llength $points]
                && [llength [at12t::dlyr::segments [lindex $points $index 0]]] == $count} {
            lappend near $index
        }
    }
    set used [list $below [expr {$below + 1}]]
    if {[llength $near]} {
        lappend used [lindex $near 0]
    }

    # Lagrange interpolation of length against delay
    set length 0.0
    foreach i $used {
        lassign [lindex $points $i] li di
        set weight 1.0
        foreach j $used {
            if {$j != $i} {
                set dj [lindex $points $j 1]
                set weight [expr {$weight * ($target - $dj) / ($di - $dj)}]
            }
        }
        set length [expr {$length + $weight * $li}]
    }
    set grid $at12t::dlyr::grid
    return [format %.3f [expr {round($length / $grid) * $grid}]]
}

# Return 1 when value lies within a limit {?min A? ?max B?}, bounds included
proc dlyr_sizing::judge {value limit} {
    set met 1
    if {[dict exists $limit min] && $value < [dict get $limit min]} {
        set met 0
    }
    if {[dict exists $limit max] && $value > [dict get $limit max]} {
        set met 0
    }
    return $met
}

# Read the library:sizing: rows of the pending list
proc dlyr_sizing::pending_rows {path} {
    if {![file isfile $path]} {
        error "sizing: no pending list at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^library:sizing:(\S+)\s+(.*)$} $line -> name reason]} {
            dict set rows $name $reason
        }
    }
    return $rows
}

# Return a list of {name value met state}: every figure must be met and
# not pending, or missed and pending. state is pass, listed, fail or stale.
proc dlyr_sizing::verdicts {figures pending} {
    variable limits
    set result {}
    dict for {name limit} $limits {
        if {![dict exists $figures $name]} {
            error "sizing: no figure $name"
        }
        set value [dict get $figures $name]
        set met [judge $value $limit]
        set listed [dict exists $pending $name]
        set state [expr {$met ? ($listed ? "stale" : "pass") : ($listed ? "listed" : "fail")}]
        lappend result [list $name $value $met $state]
    }
    foreach name [dict keys $pending] {
        if {![dict exists $limits $name]} {
            error "sizing: pending row library:sizing:$name names no figure"
        }
    }
    return $result
}

# Return the worst signed value of rows by key: the one farthest outside
# the band, or nearest its edge when all lie inside
proc dlyr_sizing::worst_signed {rows key limit} {
    lassign [extremes $rows $key] least greatest
    set low [dict get $least $key]
    set high [dict get $greatest $key]
    set under [expr {[dict get $limit min] - $low}]
    set over [expr {$high - [dict get $limit max]}]
    return [expr {$over >= $under ? $greatest : $least}]
}

# Tables

proc dlyr_sizing::table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set lines {}
    foreach row [concat [list $header] $rows] {
        set index 0
        set cells {}
        foreach cell $row {
            lappend cells [format "%*s" [lindex $widths $index] $cell]
            incr index
        }
        lappend lines "| [join $cells { | }] |"
    }
    set rule "|[join [lmap width $widths {string repeat - [expr {$width + 2}]}] |]|"
    return [join [linsert $lines 1 $rule] \n]
}

proc dlyr_sizing::ns {value} {
    return [format %.3f [expr {$value * 1e9}]]
}

proc dlyr_sizing::pct {value} {
    return [format %+.1f $value]
}

# Whole run

proc dlyr_sizing::usage {} {
    return "usage: tclsh benches/dlyr_sizing.tcl ?--out FOLDER? ?--jobs N? ?--pending FILE?\
        ?--override DICT? ?--lengths LIST? ?--segments N? ?--study?"
}

proc dlyr_sizing::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc dlyr_sizing::main {arguments} {
    variable root
    variable lengths
    variable corners
    variable track_temps
    variable stages
    variable reference
    variable limits

    set options [dict create --out [file join $root build dlyr_sizing] --jobs 2 \
        --pending [file join $root signoff pending] --override {} --lengths $lengths --segments {} --study 0]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option eq "--study"} {
            dict set options --study 1
        } elseif {[dict exists $options $option] && [llength $arguments]} {
            set arguments [lassign $arguments value]
            dict set options $option $value
        } else {
            error "sizing: unknown or incomplete option '$option'\n[usage]"
        }
    }
    foreach name {PDK_ROOT PDK} default {/opt/pdk sky130A} {
        if {![info exists ::env($name)]} {
            set ::env($name) $default
        }
    }
    source [file join $root schematics dlyr.tcl]
    if {[dict get $options --segments] ne ""} {
        set at12t::dlyr::segment_count [dict get $options --segments]
    }
    set out [file normalize [dict get $options --out]]
    set override [dict get $options --override]
    set sweep [lsort -real [dict get $options --lengths]]
    set jobs [dict get $options --jobs]
    set nand4 [file join $root schematics at12t_nand4_1.spice]
    file delete -force $out
    file mkdir $out
    say "writing decks in $out"

    # Sweeps and chains
    # Start the reference chain first, because its seven temperatures make
    # it the longest deck, then each corner's sweep before its chain
    set runs {}
    set decks [dict create chain_[lindex $reference 0] {}]
    dict for {name corner} $corners {
        set cells [lmap length $sweep {list L[string map {. p} $length] $length}]
        set deck [cell_deck $corner $cells $override]
        dict set deck cells $cells
        dict set decks sweep_$name $deck
        set chain_corner $corner
        if {$name eq [lindex $reference 0]} {
            dict set chain_corner temps $track_temps
        }
        dict set decks chain_$name [chain_deck $chain_corner $nand4]
    }
    dict for {name deck} $decks {
        set path [file join $out $name.spice]
        write $path [dict get $deck text]
        lappend runs $name $path
    }
    say "running [expr {[llength $runs] / 2}] decks, $jobs at once"
    set outputs [run_decks $runs $jobs]
    set values {}
    dict for {name output} $outputs {
        dict set values $name [parse $name $output [dict get $decks $name keys]]
    }
    say "sweeps and chains read"

    # Chain delays, condition -> stages -> delay
    set chain {}
    dict for {name corner} $corners {
        set temps [expr {$name eq [lindex $reference 0] ? $track_temps : [dict get $corner temps]}]
        foreach temp $temps {
            foreach count $stages {
                set delay [dict get $values chain_$name d_t${temp}_$count]
                set level [dict get $values chain_$name v_t${temp}_$count]
                set want [expr {$count % 2 ? 0 : [dict get $corner vdd]}]
                if {$delay <= 0 || abs($level - $want) > 0.05} {
                    error [format "sizing: %d-stage chain at %s %s C gives %.4g ns and ends at %.4g V" \
                        $count $name $temp [expr {$delay * 1e9}] $level]
                }
                dict set chain "$name $temp" $count $delay
            }
        }
    }

    # Sweep figures, one row per corner, temperature and length
    set rows {}
    dict for {name corner} $corners {
        set deck [dict get $decks sweep_$name]
        foreach temp [dict get $corner temps] {
            foreach cell [dict get $deck cells] {
                lassign $cell label length
                set row [cell_figures [dict get $values sweep_$name] [dict get $deck edges] \
                    $temp $label [dict get $corner vdd]]
                dict set row corner $name
                dict set row temp $temp
                dict set row length $length
                dict set row segments [llength [at12t::dlyr::segments $length]]
                lappend rows $row
            }
        }
    }

    # Lengths that match each chain at the reference condition
    lassign $reference ref_corner ref_temp
    set points {}
    foreach row $rows {
        if {[dict get $row corner] eq $ref_corner && [dict get $row temp] == $ref_temp} {
            lappend points [list [dict get $row length] [dict get $row rise_20]]
        }
    }
    set matched {}
    foreach count $stages {
        dict set matched $count [match_length $points [dict get $chain "$ref_corner $ref_temp" $count]]
    }
    say "matched lengths: [join [lmap count $stages {string cat "$count stages " [dict get $matched $count] " um"}] {, }]"

    # Matched cells at every condition
    set runs {}
    set decks {}
    set cells [lmap count $stages {list t$count [dict get $matched $count]}]
    dict for {name corner} $corners {
        if {$name eq $ref_corner} {
            dict set corner temps $track_temps
        }
        set deck [cell_deck $corner $cells $override]
        dict set deck temps [dict get $corner temps]
        dict set decks match_$name $deck
        set path [file join $out match_$name.spice]
        write $path [dict get $deck text]
        lappend runs match_$name $path
    }
    say "running [expr {[llength $runs] / 2}] decks of the matched cells"
    set outputs [run_decks $runs $jobs]
    set track {}
    dict for {name output} $outputs {
        set deck [dict get $decks $name]
        set corner_name [string range $name 6 end]
        set values [parse $name $output [dict get $deck keys]]
        foreach temp [dict get $deck temps] {
            foreach cell $cells {
                lassign $cell label length
                set row [cell_figures $values [dict get $deck edges] $temp $label \
                    [dict get $corners $corner_name vdd]]
                set count [string range $label 1 end]
                set reference_delay [dict get $chain "$corner_name $temp" $count]
                dict set row corner $corner_name
                dict set row temp $temp
                dict set row length $length
                dict set row segments [llength [at12t::dlyr::segments $length]]
                dict set row stages $count
                dict set row chain $reference_delay
                dict set row error [expr {100 * ([dict get $row rise_20] / $reference_delay - 1)}]
                lappend rows $row
                lappend track $row
            }
        }
    }
    say "matched cells read"

    # Figures
    set figures {}
    set reference_rows [lmap row $rows {expr {[dict get $row corner] eq $ref_corner
        && [dict get $row temp] == $ref_temp && ![dict exists $row stages] ? $row : [continue]}}]
    set shortest [lindex [lsort -real -index 1 [lmap row $reference_rows {list $row [dict get $row length]}]] 0 0]
    set longest [lindex [lsort -real -index 1 [lmap row $reference_rows {list $row [dict get $row length]}]] end 0]
    if {[dict get $shortest length] != 0.15} {
        error "sizing: the sweep does not start at 0.15 um"
    }
    if {![dict get $options --study]
            && [catch {at12t::dlyr::segments [expr {[dict get $longest length] + $at12t::dlyr::grid}]}] == 0} {
        error "sizing: the sweep stops at [dict get $longest length] um, short of the longest drawable length"
    }
    dict set figures fixed_rise [dict get $shortest rise_20]
    dict set figures reach [dict get $longest rise_20]
    foreach key {fall_ratio high_level low_level} {
        dict set figures $key [dict get [lindex [extremes $rows $key] 1] $key]
    }
    foreach key {recovery settled} {
        dict set figures $key [dict get [worst_signed $rows $key [dict get $limits $key]] $key]
    }
    foreach count $stages {
        foreach name [list track_$count track_${count}_cold] {
            set temps [dict get $limits $name temps]
            set chosen [lmap row $track {expr {[dict get $row stages] == $count
                && [dict get $row corner] eq $ref_corner && [dict get $row temp] in $temps ? $row : [continue]}}]
            dict set figures $name [dict get [worst_signed $chosen error [dict get $limits $name]] error]
        }

        # Corner ratios against the chain's
        set ratios {}
        foreach row $track {
            if {[dict get $row stages] == $count && [dict get $row corner] ne $ref_corner} {
                set base [lindex [lmap other $track {expr {[dict get $other stages] == $count
                    && [dict get $other corner] eq $ref_corner && [dict get $other temp] == $ref_temp
                    ? $other : [continue]}}] 0]
                set cell_ratio [expr {[dict get $row rise_20] / [dict get $base rise_20]}]
                set chain_ratio [expr {[dict get $row chain] / [dict get $base chain]}]
                lappend ratios [dict create corner [dict get $row corner] temp [dict get $row temp] \
                    cell $cell_ratio chain $chain_ratio \
                    error [expr {100 * ($cell_ratio / $chain_ratio - 1)}]]
            }
        }
        dict set figures corner_$count [dict get [worst_signed $ratios error [dict get $limits corner_$count]] error]
        dict set figures ratios_$count $ratios
    }

    # Report
    set report {}
    lappend report "Delay cell sizing at schematic level, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]" ""
    lappend report "Sweep: rising delay (ns) from a settled start, after 20, 1 and 0.3 ns low;\
        falling delay (ns); levels (mV from the rail); changes (%) against 20 ns low;\
        highest voltage on Mn2's string (V)" ""
    set lines {}
    foreach row $rows {
        lappend lines [list [dict get $row corner] [dict get $row temp] [dict get $row length] \
            [dict get $row segments] [ns [dict get $row rise_settled]] [ns [dict get $row rise_20]] \
            [ns [dict get $row rise_1]] [ns [dict get $row rise_03]] [ns [dict get $row fall]] \
            [format %.3f [dict get $row fall_ratio]] [format %.1f [expr {1000 * [dict get $row high_level]}]] \
            [format %.1f [expr {1000 * [dict get $row low_level]}]] [format %+.2f [dict get $row settled]] \
            [format %+.2f [dict get $row recovery]] [format %+.2f [dict get $row recovery_03]] \
            [format %.2f [dict get $row joint_peak]]]
    }
    lappend report [table {corner temp L segments settled 20ns 1ns 0.3ns fall fall/rise high low settled% 1ns% 0.3ns% peak} $lines] ""
    set lines {}
    dict for {condition delays} $chain {
        lappend lines [list {*}$condition {*}[lmap count $stages {ns [dict get $delays $count]}]]
    }
    lappend report "Chains of at12t_nand4_1 through D (ns)" "" \
        [table [concat corner temp [lmap count $stages {string cat $count " stages"}]] $lines] ""
    set lines {}
    foreach row $track {
        lappend lines [list [dict get $row stages] [dict get $row length] [dict get $row corner] [dict get $row temp] \
            [ns [dict get $row rise_20]] [ns [dict get $row chain]] [pct [dict get $row error]]]
    }
    lappend report "Tracking: cells matched to each chain at $ref_corner, $ref_temp C" "" \
        [table {stages L corner temp cell chain error%} $lines] ""
    set lines {}
    foreach count $stages {
        foreach ratio [dict get $figures ratios_$count] {
            lappend lines [list $count [dict get $ratio corner] [dict get $ratio temp] [format %.3f [dict get $ratio cell]] \
                [format %.3f [dict get $ratio chain]] [pct [dict get $ratio error]]]
        }
    }
    lappend report "Corner ratios against $ref_corner, $ref_temp C" "" \
        [table {stages corner temp cell chain error%} $lines] ""

    if {[dict get $options --study]} {
        set verdicts {}
        dict for {name limit} $limits {
            lappend verdicts [list $name [dict get $figures $name] [judge [dict get $figures $name] $limit] study]
        }
    } else {
        set verdicts [verdicts $figures [pending_rows [dict get $options --pending]]]
    }
    set lines {}
    set failed {}
    foreach verdict $verdicts {
        lassign $verdict name value met state
        set limit [dict get $limits $name]
        set scale [expr {$name in {fixed_rise reach} ? 1e9 : ($name in {high_level low_level} ? 1e3 : 1)}]
        set unit [expr {$name in {fixed_rise reach} ? "ns" : ($name in {high_level low_level} ? "mV" : ($name eq "fall_ratio" ? "" : "%"))}]
        set bounds [join [lmap key {min max} {expr {[dict exists $limit $key] ? "$key [expr {[dict get $limit $key] * $scale}]" : [continue]}}] ", "]
        lappend lines [list $name [format %.4g [expr {$value * $scale}]] $unit $bounds \
            [expr {$met ? "met" : "missed"}] $state]
        if {$state in {fail stale}} {
            lappend failed $name
        }
    }
    lappend report "Figures" "" [table {figure value unit limit result state} $lines] ""
    set text [join $report \n]
    write [file join $out report.txt] $text\n
    puts $text
    if {[llength $failed]} {
        error "sizing: [join $failed {, }]: a missed figure needs a library:sizing: row in\
            signoff/pending, and a met one must not have one"
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq $dlyr_sizing::script} {
    if {[catch {dlyr_sizing::main $::argv} message]} {
        puts stderr $message
        dlyr_sizing::say "failed"
        exit 1
    }
    dlyr_sizing::say "done"
    exit 0
}
