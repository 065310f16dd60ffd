# at12t characteriser

namespace eval char {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # Table indices: input slew (ns, 20% to 80%) and output load (pF). The
    # slews past 0.28 ns are split once more, because there the output of a
    # small cell starts to move before the input is halfway and its delay
    # bends, and the 7-point grid missed fresh runs between points by up to
    # 15% (inv_1 at ff, fall).
    variable slews {0.01 0.0231 0.0531 0.1225 0.2823 0.4287 0.6507 0.988 1.217 1.5}
    variable loads {0.0005 0.00133 0.00356 0.00949 0.0155 0.0253 0.0675 0.18}
    variable slew_range {0.01 1.5}
    variable load_range {0.0005 0.18}
    variable least_points 7
    variable probe 0

    # Liberty thresholds, as shares of the swing
    variable delay_share 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # Trial timing (ns). A logic cell's windows grow with the load so that
    # the output settles before the next edge.
    variable lead_ns 0.2
    variable hold_ns 3
    variable tail_ns 3
    variable settle_ns_per_pf 100

    # Output levels before each edge, as a share of the swing from the rail
    variable settle_share 0.02

    # Least low time of a delay cell: the narrowest low pulse on A, 50% to
    # 50%, after which the next rise comes within this share of its delay
    # after 20 ns low, with the output having fallen to this share of VDD
    variable least_low_share 0.05
    variable least_low_floor 0.1

    # Grid point for pin capacitance, and the Verilog model's slew and load
    variable capacitance_point {3 3}
    variable stated_slew 0.1
    variable stated_load 0.01

    # ngspice messages that name a failed measurement, which the parser
    # then reports with its cell, arc and point
    variable tolerated {^Error: (measure\s+\S+|&\S+: no such variable)}

    # Solver options of the leakage points. A gmin and abstol of 1e-18 left
    # nand4_1's operating points unsolved at ff, -40 C, so the states that
    # leak only a few fA there read to about 1 fA.
    variable leakage_options "gmin=1e-15 abstol=1e-15"

    variable started [::tcl::clock::milliseconds]
}

source [file join $char::root benches spice.tcl]
source [file join $char::here library.tcl]

proc char::say {message} {
    variable started
    set elapsed [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]
    puts [format "char: %s (%.1f s)" $message $elapsed]
    flush stdout
}

proc char::number {text what} {
    return [spice::number char $text $what]
}

# Read the options that signoff gives every simulation, so that the tables
# come from the same solver settings as the checks that judge them
proc char::spice_options {config} {
    return [spice::options char $config]
}

# Check the table indices

# Check that points lie in the range and rise; what names them in errors
proc char::check_points {values range what} {
    lassign $range low high
    set previous ""
    foreach value $values {
        set value [number $value "$what point"]
        if {$value < $low || $value > $high} {
            error "char: $what point $value lies outside $low to $high"
        }
        if {$previous ne "" && $value <= $previous} {
            error "char: $what point $value does not rise from $previous"
        }
        set previous $value
    }
}

proc char::check_index {values range what} {
    variable least_points
    lassign $range low high
    if {[llength $values] < $least_points} {
        error "char: the $what index has [llength $values] points, fewer than $least_points"
    }
    check_points $values $range "$what index"
    if {[lindex $values 0] != $low || [lindex $values end] != $high} {
        error "char: the $what index must run from $low to $high, not\
            [lindex $values 0] to [lindex $values end]"
    }
}

proc char::check_grid {slews loads} {
    variable slew_range
    variable load_range
    check_index $slews $slew_range slew
    check_index $loads $load_range load
}

# Set a probe grid, such as the midpoints between the library's points,
# for a study that compares fresh simulations with the tables. Its points
# must lie inside the library's ranges, and decks then skip the grid check.
proc char::use_probe_grid {probe_slews probe_loads} {
    variable slews
    variable loads
    variable probe
    variable slew_range
    variable load_range
    check_points $probe_slews $slew_range "probe slew"
    check_points $probe_loads $load_range "probe load"
    set slews $probe_slews
    set loads $probe_loads
    set probe 1
}

# Work out arcs from a Liberty function

proc char::evaluate {function values} {
    set expression [string map {& && | ||} $function]
    dict for {pin value} $values {
        regsub -all "\\m$pin\\M" $expression $value expression
    }
    if {[regexp {[A-Za-z_]} $expression]} {
        error "char: function '$function' names a pin outside [dict keys $values]"
    }
    if {[catch {expr $expression} result]} {
        error "char: function '$function' cannot be read: $result"
    }
    return [expr {$result ? 1 : 0}]
}

# Every input state, the first input as the most significant bit
proc char::states {inputs} {
    set count [llength $inputs]
    set states {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        set position [expr {$count - 1}]
        foreach pin $inputs {
            dict set state $pin [expr {($code >> $position) & 1}]
            incr position -1
        }
        lappend states $state
    }
    return $states
}

# Return {pin sense sides} for each input: the unateness and every state
# of the other inputs in which the pin moves the output
proc char::arcs {inputs function} {
    set arcs {}
    foreach pin $inputs {
        set senses {}
        set sides {}
        foreach state [states $inputs] {
            if {[dict get $state $pin]} {
                continue
            }
            set low [evaluate $function $state]
            set high [evaluate $function [dict replace $state $pin 1]]
            if {$low == $high} {
                continue
            }
            lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
            lappend sides [dict remove $state $pin]
        }
        set senses [lsort -unique $senses]
        if {[llength $senses] == 0} {
            error "char: $pin never moves the output of '$function'"
        }
        if {[llength $senses] > 1} {
            error "char: $pin is not unate in '$function'"
        }
        lappend arcs [list $pin [lindex $senses 0] $sides]
    }
    return $arcs
}

proc char::when {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Write decks

proc char::seconds {ns} {
    return [format %.6g [expr {$ns * 1e-9}]]
}

# Timing of one trial in ns: {first_edge second_edge end ramp}
proc char::windows {cell slew load} {
    variable lead_ns
    variable hold_ns
    variable tail_ns
    variable settle_ns_per_pf
    variable slew_low
    variable slew_high
    set ramp [expr {$slew / ($slew_high - $slew_low)}]
    set settle [expr {$settle_ns_per_pf * $load}]
    if {[dict exists $cell hold_ns]} {
        set hold [dict get $cell hold_ns]
    } else {
        set hold [expr {$hold_ns + $settle}]
    }
    if {[dict exists $cell tail_ns]} {
        set tail [expr {[dict get $cell tail_ns] + $settle}]
    } else {
        set tail [expr {$tail_ns + $settle}]
    }
    set first $lead_ns
    set second [expr {$first + $ramp + $hold}]
    set end [expr {$second + $ramp + $tail}]
    return [list $first $second $end $ramp]
}

proc char::node {pin} {
    return [string tolower $pin]
}

# Map the netlist's ports to the deck's nodes
proc char::instance {name ports} {
    set nodes {}
    foreach port $ports {
        switch -- [string toupper $port] {
            VPWR - VPB {lappend nodes vpwr}
            VGND - VNB {lappend nodes 0}
            default {lappend nodes [node $port]}
        }
    }
    return "xdut $nodes $name"
}

proc char::constant {level vdd} {
    set value [expr {$level ? $vdd : 0}]
    return "\[ 0 $value 1 $value \]"
}

# Return the title, models, netlist, temperature and options of a deck
proc char::header {name corner netlist models options} {
    set lines [list "* at12t characterisation of $name at [dict get $corner name]" \
        ".lib $models [dict get $corner process]" \
        ".include $netlist" \
        ".temp [dict get $corner temp]"]
    if {$options ne ""} {
        lappend lines ".options $options"
    }
    return $lines
}

# Return {text trials keys}: the deck, each trial's description by index,
# and every key its output must print
proc char::deck {name cell corner netlist models options} {
    variable slews
    variable loads
    variable delay_share
    variable slew_low
    variable slew_high
    variable probe
    if {!$probe} {
        check_grid $slews $loads
    }

    set vdd [dict get $corner vdd]
    set ports [spice::subckt_ports char $netlist $name]
    set inputs [dict get $cell inputs]
    set output [node [dict get $cell output]]
    foreach pin [concat $inputs [dict get $cell output]] {
        if {$pin ni $ports} {
            error "char: $netlist gives $name no port $pin"
        }
    }

    set lines [header $name $corner $netlist $models $options]
    lappend lines "" "* Feed the supply, the inputs and the load" "vpwr vpwr 0 $vdd"
    foreach pin $inputs {
        lappend lines "v_$pin [node $pin] 0 pwl(0 0 1 0)"
    }
    lappend lines [instance $name $ports] "cload $output 0 1f" "" ".control"

    set keys {}
    set trials {}

    # Both edges of every arc at every side state and grid point
    set start [expr {[dict exists $cell start] ? [dict get $cell start] : 0}]
    set index 0
    set half [expr {$delay_share * $vdd}]
    set low [expr {$slew_low * $vdd}]
    set high [expr {$slew_high * $vdd}]
    foreach arc [arcs $inputs [dict get $cell function]] {
        lassign $arc pin sense sides
        set in_first [expr {$start ? "fall" : "rise"}]
        set in_second [expr {$start ? "rise" : "fall"}]
        if {$sense eq "positive_unate"} {
            set out_first $in_first
            set out_second $in_second
        } else {
            set out_first $in_second
            set out_second $in_first
        }
        for {set side 0} {$side < [llength $sides]} {incr side} {
            for {set i 0} {$i < [llength $slews]} {incr i} {
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    set slew [lindex $slews $i]
                    set load [lindex $loads $j]
                    lassign [windows $cell $slew $load] first second end ramp
                    set from [expr {$start ? $vdd : 0}]
                    set to [expr {$start ? 0 : $vdd}]
                    set wave [list 0 $from [seconds $first] $from \
                        [seconds [expr {$first + $ramp}]] $to [seconds $second] $to \
                        [seconds [expr {$second + $ramp}]] $from]
                    set k t$index
                    dict set trials $k [dict create kind arc inputs $inputs pin $pin sense $sense \
                        side [lindex $sides $side] side_index $side i $i j $j \
                        first $first second $second end $end start $start \
                        out_first $out_first out_second $out_second]

                    lappend lines "" "* $pin $in_first then $in_second, [when [lindex $sides $side]], slew $slew ns, load $load pF" \
                        [marker $k]
                    dict for {other level} [lindex $sides $side] {
                        lappend lines "alter @v_$other\[pwl\] = [constant $level $vdd]"
                    }
                    lappend lines "alter @v_$pin\[pwl\] = \[ $wave \]" \
                        "alter cload = [format %.6g [expr {$load * 1e-12}]]" \
                        "tran [seconds [expr {$end / 50.0}]] [seconds $end]"
                    set a [seconds $first]
                    set b [seconds $second]
                    set c [seconds $end]
                    set last [seconds [expr {$end - 0.01}]]
                    set n [node $pin]
                    foreach {edge at in out} [list 1 $a $in_first $out_first 2 $b $in_second $out_second] {
                        set upper [expr {$out eq "rise" ? $low : $high}]
                        set lower [expr {$out eq "rise" ? $high : $low}]
                        lappend lines \
                            "meas tran ${k}_d$edge trig v($n) val=$half td=$at $in=1 targ v($output) val=$half td=$at $out=1" \
                            "meas tran ${k}_s$edge trig v($output) val=$upper td=$at $out=1 targ v($output) val=$lower td=$at $out=1"
                    }
                    lappend lines \
                        "meas tran ${k}_q1 integ vpwr#branch from=$a to=$b" \
                        "meas tran ${k}_q2 integ vpwr#branch from=$b to=$c" \
                        "meas tran ${k}_c1 integ v_$pin#branch from=$a to=$b" \
                        "meas tran ${k}_c2 integ v_$pin#branch from=$b to=$c" \
                        "meas tran ${k}_y0 find v($output) at=$a" \
                        "meas tran ${k}_y1 find v($output) at=$b" \
                        "meas tran ${k}_y2 find v($output) at=$last"
                    foreach figure {d1 s1 d2 s2 q1 q2 c1 c2 y0 y1 y2} {
                        lappend lines "echo \"RESULT ${k}_$figure \$&${k}_$figure\""
                        lappend keys ${k}_$figure
                    }
                    lappend lines "destroy all"
                    incr index
                }
            }
        }
    }
    if {[dict exists $cell least_low]} {
        lassign [least_low_lines $cell $vdd $output] low_lines low_trials low_keys
        lappend lines {*}$low_lines
        set trials [dict merge $trials $low_trials]
        lappend keys {*}$low_keys
    }
    lassign [leakage_lines $inputs $vdd] leak_lines leak_trials
    lappend lines {*}$leak_lines "" ".endc" ".end"
    return [list [join $lines \n]\n [dict merge $trials $leak_trials] [concat $keys [dict keys $leak_trials]]]
}

# Return {lines trials keys} of low pulses on the delay cell's input, each
# as wide as given from 50% to 50%, from A high at the operating point. A
# pulse that the cell swallows leaves no rising edge, so its delay key may
# print no value.
proc char::least_low_lines {cell vdd output} {
    variable delay_share
    variable slew_low
    variable slew_high
    set sweep [dict get $cell least_low]
    set pin [dict get $cell inputs]
    if {[llength $pin] != 1} {
        error "char: a least low time needs a cell with one input, not [llength $pin]"
    }
    set load [dict get $sweep load]
    set half [expr {$delay_share * $vdd}]
    set lines {}
    set trials {}
    set keys {}
    set index 0
    foreach slew [dict get $sweep slews] {
        set ramp [expr {$slew / ($slew_high - $slew_low)}]
        lappend lines "" "* Low pulses on $pin at slew $slew ns and load $load pF"

        # Skip the pulses narrower than this slew's ramp
        foreach width [dict get $sweep widths] {
            if {$width < $ramp} {
                continue
            }
            lassign [windows $cell $slew $load] first
            set rise [expr {$first + $width}]
            set end [expr {$rise + $ramp + [dict get $cell tail_ns]}]
            set wave [list 0 $vdd [seconds $first] $vdd [seconds [expr {$first + $ramp}]] 0 \
                [seconds $rise] 0 [seconds [expr {$rise + $ramp}]] $vdd]
            set k p$index
            dict set trials $k [dict create kind pulse pin $pin width $width slew $slew load $load \
                cut [expr {[tcl::mathfunc::min {*}[dict get $sweep widths]] < $ramp}]]
            lappend lines "" "* $pin low for $width ns" [marker $k] \
                "alter @v_$pin\[pwl\] = \[ $wave \]" \
                "alter cload = [format %.6g [expr {$load * 1e-12}]]" \
                "tran [seconds [expr {$end / 50.0}]] [seconds $end]" \
                "meas tran ${k}_d trig v([node $pin]) val=$half td=[seconds $rise] rise=1 targ v($output) val=$half td=[seconds $rise] rise=1" \
                "meas tran ${k}_m min v($output) from=[seconds $first] to=[seconds [expr {$end - 0.01}]]"
            foreach figure {d m} {
                lappend lines "echo \"RESULT ${k}_$figure \$&${k}_$figure\""
                lappend keys ${k}_$figure
            }
            lappend lines "destroy all"
            incr index
        }
    }
    return [list $lines $trials $keys]
}

# Return {lines trials} of the operating points at every input state, each
# printing a power in W. The base points use the deck's own options and
# take VPWR alone, so that the transients' supply charge can be taken net
# of the same DC current. The leakage points lower gmin and abstol and take
# every source, the inputs too.
proc char::leakage_lines {inputs vdd} {
    variable leakage_options
    set lines {}
    set trials {}
    foreach kind {base leak} {
        if {$kind eq "leak"} {
            lappend lines "" "option $leakage_options"
        }
        set index 0
        foreach state [states $inputs] {
            lappend lines "" "* $kind point at [expr {[llength $inputs] ? [when $state] : {the rails}}]" \
                [marker ${kind}_$index]
            set terms [list "vpwr#branch*$vdd"]
            dict for {pin level} $state {
                lappend lines "alter @v_$pin\[pwl\] = [constant $level $vdd]"
                if {$kind eq "leak" && $level} {
                    lappend terms "v_$pin#branch*$vdd"
                }
            }
            lappend lines "op" "let ${kind}_$index = -([join $terms { + }])" \
                "echo \"RESULT ${kind}_$index \$&${kind}_$index\"" "destroy all"
            dict set trials ${kind}_$index [dict create kind $kind state $state]
            incr index
        }
    }
    return [list $lines $trials]
}

# Return the control line that names a trial on standard error, where
# ngspice's own messages go, so that a failure can be traced to its trial
proc char::marker {key} {
    return "echo TRIAL $key >> /dev/stderr"
}

# Return the error for a failed run: the trial whose marker comes last
# before the first failure on standard error, or the last marker of all
# where ngspice stopped
proc char::blame {message errors trials cell_name corner_name} {
    set channel [open $errors r]
    set text [read $channel]
    close $channel
    set trial ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^TRIAL (\S+)$} $line -> key]} {
            set trial $key
            continue
        }
        if {[regexp -nocase -- $spice::failures $line] && ![regexp -- $char::tolerated $line]} {
            break
        }
    }
    if {$trial eq "" || ![dict exists $trials $trial]} {
        return $message
    }
    return "char: [describe $cell_name $corner_name [dict get $trials $trial]]: the simulation failed\n$message"
}

# Run {key deck log} runs, whose keys are CELL,CORNER in plan with their
# trials, and return key -> output, or fail naming the trial that failed
proc char::simulate {runs jobs plan} {
    variable tolerated
    if {![catch {spice::run_decks char $runs $jobs $tolerated} outputs]} {
        return $outputs
    }
    foreach {key deck log} $runs {
        if {[string first $deck $outputs] >= 0} {
            lassign [split $key ,] name corner_name
            error [blame $outputs [file rootname $log].err [dict get $plan $key trials] $name $corner_name]
        }
    }
    error $outputs
}

# Deck of a cell with no logic (a tap or a fill): its leakage alone
proc char::physical_deck {name corner netlist models options} {
    set vdd [dict get $corner vdd]
    set ports [spice::subckt_ports char $netlist $name]
    set lines [header $name $corner $netlist $models $options]
    lassign [leakage_lines {} $vdd] leak_lines trials
    lappend lines "" "* Feed the supply" "vpwr vpwr 0 $vdd" [instance $name $ports] "" ".control" \
        {*}$leak_lines "" ".endc" ".end"
    return [list [join $lines \n]\n $trials [dict keys $trials]]
}

# Read results

proc char::describe {cell_name corner_name trial} {
    variable slews
    variable loads
    if {[dict get $trial kind] eq "pulse"} {
        return "$cell_name at $corner_name, [dict get $trial pin] low for [dict get $trial width] ns\
            at slew [dict get $trial slew] ns and load [dict get $trial load] pF"
    }
    if {[dict get $trial kind] in {base leak}} {
        set state [dict get $trial state]
        set what [expr {[dict get $trial kind] eq "leak" ? "leakage" : "operating point"}]
        return "$cell_name at $corner_name, $what at [expr {[dict size $state] ? [when $state] : {the rails}}]"
    }
    set side [dict get $trial side]
    set with [expr {[dict size $side] ? " with [when $side]" : ""}]
    return "$cell_name at $corner_name, arc [dict get $trial pin] to the output$with at slew\
        [lindex $slews [dict get $trial i]] ns and load [lindex $loads [dict get $trial j]] pF"
}

# Return key -> value. A key printed with no value is a measurement that
# found no edge, and fails with the trial it belongs to.
proc char::results {output keys trials cell_name corner_name} {
    set values {}
    foreach line [split $output \n] {
        set line [string trimright $line \r]
        if {![string match "RESULT *" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 1]
        if {[llength $words] == 2 && [regexp {^p\d+_d$} $key] && $key in $keys} {
            dict set values $key ""
            continue
        }
        if {[llength $words] == 2 && $key in $keys} {
            regexp {^(t\d+|leak_\d+|base_\d+|p\d+)} $key -> trial
            error "char: [describe $cell_name $corner_name [dict get $trials $trial]]:\
                measurement [lindex [split $key _] end] found no edge or value"
        }
        if {[llength $words] != 3} {
            error "char: $cell_name at $corner_name: garbled result line '$line'"
        }
        if {[dict exists $values $key]} {
            error "char: $cell_name at $corner_name: result $key is printed twice"
        }
        if {$key ni $keys} {
            error "char: $cell_name at $corner_name: unexpected result $key"
        }
        dict set values $key [number [lindex $words 2] "$cell_name at $corner_name, result $key"]
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            regexp {^(t\d+|leak_\d+|base_\d+|p\d+)} $key -> trial
            error "char: [describe $cell_name $corner_name [dict get $trials $trial]]:\
                ngspice printed no value for $key"
        }
    }
    return $values
}

# Turn results into tables

# Power in W of each state, by its when string, from the operating points
# of one kind: leak (the cell's leakage) or base (as the transients run)
proc char::leakage {values trials cell_name corner_name {kind leak}} {
    set powers {}
    dict for {key trial} $trials {
        if {[dict get $trial kind] ne $kind} {
            continue
        }
        set power [dict get $values $key]
        if {$power < 0} {
            error "char: [describe $cell_name $corner_name $trial]: the supply takes\
                [format %.3g $power] W back, which no leaking cell does"
        }
        dict set powers [when [dict get $trial state]] $power
    }
    if {![dict size $powers]} {
        error "char: $cell_name at $corner_name: no $kind operating point"
    }
    return $powers
}

proc char::settled {value rail vdd what} {
    variable settle_share
    set want [expr {$rail eq "high" ? $vdd : 0.0}]
    if {abs($value - $want) > $settle_share * $vdd} {
        error "char: $what: the output is at [format %.4g $value] V, not within\
            [format %.3g [expr {100 * $settle_share}]]% of the swing of $want V"
    }
}

# Return the figures of one trial: {rise|fall {delay slew energy}} in ns and
# J, and the input's charge over swing on its rising and falling edges in F
proc char::trial_figures {values key trial leakages vdd load description} {
    set start [dict get $trial start]
    set sense [dict get $trial sense]
    set out_first [dict get $trial out_first]
    set out_second [dict get $trial out_second]

    # Check the output sits at its rail before and after each edge
    set before [expr {$out_first eq "rise" ? "low" : "high"}]
    set after [expr {$out_first eq "rise" ? "high" : "low"}]
    settled [dict get $values ${key}_y0] $before $vdd "$description, before the first edge"
    settled [dict get $values ${key}_y1] $after $vdd "$description, before the second edge"
    settled [dict get $values ${key}_y2] $before $vdd "$description, at the end"

    # Take the DC supply power over each window at the state it settles in
    set side [dict get $trial side]
    set pin [dict get $trial pin]
    set state_first {}
    set state_second {}
    foreach input [dict get $trial inputs] {
        if {$input eq $pin} {
            dict set state_first $input [expr {!$start}]
            dict set state_second $input $start
        } else {
            dict set state_first $input [dict get $side $input]
            dict set state_second $input [dict get $side $input]
        }
    }
    set state_first [when $state_first]
    set state_second [when $state_second]
    set first [dict get $trial first]
    set second [dict get $trial second]
    set end [dict get $trial end]
    set load_f [expr {$load * 1e-12}]

    set figures {}
    foreach edge {1 2} out [list $out_first $out_second] state [list $state_first $state_second] \
            span [list [expr {$second - $first}] [expr {$end - $second}]] {
        set delay [expr {[dict get $values ${key}_d$edge] * 1e9}]
        set slew [expr {[dict get $values ${key}_s$edge] * 1e9}]
        # A slow input can take the output past half swing first, so a
        # delay may be negative, but a slew never is
        if {$slew <= 0} {
            error "char: $description: the output's [expr {$out eq "rise" ? "rising" : "falling"}] edge\
                gives slew [format %.4g $slew] ns"
        }
        set charge [expr {-[dict get $values ${key}_q$edge]}]
        set energy [expr {$vdd * $charge - [dict get $leakages $state] * $span * 1e-9}]
        if {$out eq "rise"} {
            set energy [expr {$energy - $load_f * $vdd * $vdd}]
        }
        dict set figures $out [list $delay $slew $energy]
    }

    # Input charge over swing: the first edge moves the input away from start
    set charge_first [expr {-[dict get $values ${key}_c1] / $vdd}]
    set charge_second [expr {-[dict get $values ${key}_c2] / $vdd}]
    if {$start} {
        dict set figures capacitance [list $charge_second [expr {-$charge_first}]]
    } else {
        dict set figures capacitance [list $charge_first [expr {-$charge_second}]]
    }
    return $figures
}

# Keep, at each point, the figures of the side state with the greatest
# delay. figures is a list of {delay slew energy}; ties keep the first.
proc char::slowest {candidates} {
    if {![llength $candidates]} {
        error "char: no side state to choose from"
    }
    set best [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        if {[lindex $candidate 0] > [lindex $best 0]} {
            set best $candidate
        }
    }
    return $best
}

# Return the cell's tables: arcs {pin {sense rise fall}} where rise and
# fall are 2-D lists of {delay slew energy}, capacitance {pin {rise fall}}
# and leakage {when power}
proc char::tables {cell_name cell corner_name values trials vdd} {
    variable slews
    variable loads
    variable capacitance_point
    set leakages [leakage $values $trials $cell_name $corner_name]
    set bases [leakage $values $trials $cell_name $corner_name base]
    set result [dict create leakage $leakages arcs {} capacitance {}]
    if {![dict exists $cell inputs]} {
        return $result
    }

    # Gather every trial's figures by arc, point and side state
    set gathered {}
    set senses {}
    dict for {key trial} $trials {
        if {[dict get $trial kind] ne "arc"} {
            continue
        }
        set i [dict get $trial i]
        set j [dict get $trial j]
        set pin [dict get $trial pin]
        set figures [trial_figures $values $key $trial $bases $vdd [lindex $loads $j] \
            [describe $cell_name $corner_name $trial]]
        foreach out {rise fall} {
            dict lappend gathered $pin,$out,$i,$j [dict get $figures $out]
        }
        if {[list $i $j] eq $capacitance_point && [dict get $trial side_index] == 0} {
            dict set result capacitance $pin [dict get $figures capacitance]
        }
        dict set senses $pin [dict get $trial sense]
    }

    foreach pin [dict get $cell inputs] {
        if {![dict exists $senses $pin]} {
            error "char: $cell_name at $corner_name: no trial of pin $pin"
        }
        set arc [dict create sense [dict get $senses $pin]]
        foreach out {rise fall} {
            set rows {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set row {}
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    lappend row [slowest [dict get $gathered $pin,$out,$i,$j]]
                }
                lappend rows $row
            }
            dict set arc $out $rows
        }
        dict set result arcs $pin $arc
    }

    # Least low time at each slew against the rise after 20 ns low at the
    # same point
    if {[dict exists $cell least_low]} {
        set sweep [dict get $cell least_low]
        set j [lsearch -exact -real $loads [dict get $sweep load]]
        set pin [dict get $cell inputs]
        foreach slew [dict get $sweep slews] {
            set i [lsearch -exact -real $slews $slew]
            if {$i < 0 || $j < 0} {
                error "char: $cell_name: the low pulses' slew and load must be grid points"
            }
            set reference [lindex [dict get $result arcs $pin rise] $i $j 0]
            set pulses {}
            set cut 0
            dict for {key trial} $trials {
                if {[dict get $trial kind] eq "pulse" && [dict get $trial slew] == $slew} {
                    set delay [dict get $values ${key}_d]
                    if {$delay ne ""} {
                        set delay [expr {$delay * 1e9}]
                    }
                    lappend pulses [list [dict get $trial width] $delay [dict get $values ${key}_m]]
                    set cut [dict get $trial cut]
                }
            }
            dict set result least_low $slew [least_low $pulses $reference $vdd \
                "$cell_name at $corner_name, slew $slew ns" $cut]
        }
    }
    return $result
}

# Return {time widest_miss rows}: the least low time in ns from pulses of
# {width delay lowest} (ns, ns or "" where the output never rose again, V),
# against the rise delay after 20 ns low. Going down from the widest pulse,
# the first one that the cell does not follow within the share ends the
# scan, and the time is interpolated on the delay's change between it and
# the pulse before, or is that pulse's width where the output did not fall.
# Where the sweep was cut short because a narrower pulse would not fit its
# ramp, and the cell follows every pulse, the narrowest is the time and
# widest_miss is empty.
proc char::least_low {pulses reference vdd what {cut 0}} {
    variable least_low_share
    variable least_low_floor
    if {[llength $pulses] < 2} {
        error "char: $what: a least low time needs at least two pulses"
    }
    set rows {}
    foreach pulse [lsort -real -decreasing -index 0 $pulses] {
        lassign $pulse width delay lowest
        set fell [expr {$lowest <= $least_low_floor * $vdd}]
        if {$delay eq "" || !$fell} {
            set change ""
        } else {
            set change [expr {($delay - $reference) / $reference}]
        }
        lappend rows [list $width $delay $lowest $change]
    }
    set previous ""
    foreach row $rows {
        lassign $row width delay lowest change
        if {$change ne "" && abs($change) <= $least_low_share} {
            set previous $row
            continue
        }
        if {$previous eq ""} {
            error "char: $what: even the widest low pulse, $width ns, moves the next rise by more than\
                [format %g [expr {100 * $least_low_share}]]% or is swallowed"
        }
        lassign $previous good_width good_delay good_lowest good_change
        if {$change eq ""} {
            return [list $good_width $width $rows]
        }
        set target [expr {$change < 0 ? -$least_low_share : $least_low_share}]
        set time [expr {$width + ($good_width - $width) * ($change - $target) / ($change - $good_change)}]
        set time [expr {min(max($time, $width), $good_width)}]
        return [list $time $width $rows]
    }
    if {$cut} {
        return [list [lindex $rows end 0] "" $rows]
    }
    error "char: $what: every low pulse down to [lindex $rows end 0] ns is followed, so the least low time lies below the sweep"
}
