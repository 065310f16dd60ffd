# Delay cell template and sizing bench tests

source [file join [pwd] schematics dlyr.tcl]
source [file join [pwd] benches dlyr_sizing.tcl]

namespace eval dlyr_sizing_test {
    variable scratch [file join [pwd] build tests dlyr_sizing]
    variable point 2.5
}

# Return the cards of a netlist as lists of words
proc dlyr_sizing_test::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[string match X* $line] || [string match C* $line]} {
            lappend cards [regexp -all -inline {\S+} $line]
        }
    }
    return $cards
}

# Segment rule

tcltest::test dlyr-segments-short {below 0.15 um is refused} -body {
    at12t::dlyr::segments 0.145
} -returnCodes error -match glob -result {*below 0.15 um*}

tcltest::test dlyr-segments-shortest {0.15 um is one segment} -body {
    at12t::dlyr::segments 0.15
} -result 0.150

tcltest::test dlyr-segments-text {a length that is not a number is refused} -body {
    at12t::dlyr::segments abc
} -returnCodes error -match glob -result {*not a number*}

tcltest::test dlyr-segments-empty {an empty length is refused} -body {
    at12t::dlyr::segments ""
} -returnCodes error -match glob -result {*not a number*}

tcltest::test dlyr-segments-longest {the longest length fills every segment} -body {
    set count $at12t::dlyr::segment_count
    set longest [expr {$count * $at12t::dlyr::segment_max}]
    list [llength [at12t::dlyr::segments $longest]] \
        [catch {at12t::dlyr::segments [expr {$longest + 0.005}]} message] $message
} -match glob -result [list $at12t::dlyr::segment_count 1 {*needs segments over*}]

tcltest::test dlyr-segments-count {one count over the family's range, summing to the length} -body {
    set count $at12t::dlyr::segment_count
    set first [expr {$count * $at12t::dlyr::segment_min}]
    set wrong {}
    for {set length $first} {$length <= $count * $at12t::dlyr::segment_max + 1e-9} {set length [expr {$length + 0.365}]} {
        set rounded [expr {round($length / 0.005) * 0.005}]
        set lengths [at12t::dlyr::segments $length]
        set total [expr [join $lengths +]]
        if {[llength $lengths] != $count || abs($total - $rounded) > 1e-9
                || [lindex [lsort -real $lengths] end] - [lindex [lsort -real $lengths] 0] > 0.005 + 1e-9} {
            lappend wrong "$length -> $lengths"
        }
    }
    set wrong
} -result {}

tcltest::test dlyr-segments-below-family {below the family's range as many minimum segments as fit} -body {
    list [at12t::dlyr::segments 0.3] [at12t::dlyr::segments 0.449]
} -result {{0.150 0.150} {0.150 0.150 0.150}}

# Netlist

tcltest::test dlyr-netlist-devices {named devices, Mn2 as segments, body pins} -body {
    set text [at12t::dlyr::netlist 3.0 -name at12t_dlyr_x]
    set names [lmap card [dlyr_sizing_test::cards $text] {lindex $card 0}]
    set header [lindex [split $text \n] 0]
    set count [llength [at12t::dlyr::segments 3.0]]
    set want [list XMP1 XMN3 XMN1 XMP3 XMP2 XMN4 XMP4 XMP5 XMN5 XMN6 XMP6 XMPO XMNO]
    for {set index 1} {$index <= $count} {incr index} {
        lappend want XMN2_$index
    }
    for {set index 0} {$index <= $count} {incr index} {
        lappend want XMR$index
    }
    list $header [expr {[lsort $names] eq [lsort $want]}]
} -result {{.subckt at12t_dlyr_x A Y VPWR VGND VPB VNB} 1}

tcltest::test dlyr-netlist-resets {a reset on each end and every joint of Mn2, the diode above it} -body {
    set cards [dlyr_sizing_test::cards [at12t::dlyr::netlist 5.0]]
    set joints {}
    set drains {}
    foreach card $cards {
        lassign $card name drain gate source body
        if {[string match XMN2_* $name]} {
            lappend joints $drain $source
            if {$gate ne "VPWR"} {
                return "$name gate is $gate"
            }
        }
        if {[string match XMR* $name]} {
            lappend drains $drain
            if {$gate ne "A" || $source ne "VPWR"} {
                return "$name is not a pull-up on A"
            }
        }
        if {$name eq "XMN3"} {
            set diode [list $drain $gate $source]
        }
        if {$name eq "XMN1"} {
            set switch [list $drain $gate $source]
        }
    }
    list [expr {[lsort -unique $joints] eq [lsort $drains]}] $diode $switch
} -result {1 {S1 S1 N3} {N2 A VGND}}

tcltest::test dlyr-netlist-bench-extras {junctions and wiring only on request} -body {
    set plain [at12t::dlyr::netlist 2.0]
    set bench [at12t::dlyr::netlist 2.0 -junctions 1 -wiring 0.5e-15]
    list [regexp {ad=|CW} $plain] [regexp {ad=} $bench] [regexp {CWS1 S1 VGND 0.5e-15} $bench]
} -result {0 1 1}

tcltest::test dlyr-netlist-override {an unknown device in an override is refused} -body {
    at12t::dlyr::netlist 2.0 -override {Mn9 {w 1}}
} -returnCodes error -match glob -result {*no device Mn9*}

# Figures and limits

# Return values for one cell of the stimulus with the given delays (ns)
# and levels (V)
proc dlyr_sizing_test::values {rises falls {low 0.001} {high 1.799}} {
    set values {}
    set index 0
    foreach {sense delay} [list rise [lindex $rises 0] fall [lindex $falls 0] \
            rise [lindex $rises 1] fall [lindex $falls 1] rise [lindex $rises 2] fall [lindex $falls 2] \
            rise [lindex $rises 3] fall [lindex $falls 3]] {
        incr index
        dict set values d_t25_c_$index [expr {$delay * 1e-9}]
        dict set values v_t25_c_$index [expr {$sense eq "rise" ? $low : $high}]
    }
    dict set values p_t25_c_n3 1.9
    dict set values p_t25_c_n2 1.7
    return $values
}

tcltest::test sizing-cell-figures {figures of one cell from known delays} -body {
    lassign [dlyr_sizing::stimulus 1.8] points edges
    set figures [dlyr_sizing::cell_figures [dlyr_sizing_test::values {2.02 2.00 1.90 1.80} {0.10 0.12 0.11 0.10}] \
        $edges 25 c 1.8]
    lmap key {rise_20 fall fall_ratio settled recovery recovery_03 high_level low_level} {
        format %.4g [dict get $figures $key]
    }
} -result {2e-09 1.2e-10 0.06 1 -5 -10 0.001 0.001}

tcltest::test sizing-cell-figures-order {the slowest fall counts wherever it lies} -body {
    lassign [dlyr_sizing::stimulus 1.8] points edges
    set first [dlyr_sizing::cell_figures [dlyr_sizing_test::values {2 2 2 2} {0.5 0.1 0.1 0.1}] $edges 25 c 1.8]
    set last [dlyr_sizing::cell_figures [dlyr_sizing_test::values {2 2 2 2} {0.1 0.1 0.1 0.5}] $edges 25 c 1.8]
    list [dict get $first fall] [dict get $last fall]
} -result {5e-10 5e-10}

tcltest::test sizing-peak-order {the highest node voltage in both orders} -body {
    list [dlyr_sizing::peak {p_t25_c_n3 2.1 p_t25_c_j1 1.9 p_t25_cx_n3 3.0} p_t25_c_] \
        [dlyr_sizing::peak {p_t25_c_j1 1.9 p_t25_c_n3 2.1} p_t25_c_]
} -result {2.1 2.1}

tcltest::test sizing-peak-missing {no node voltage fails} -body {
    dlyr_sizing::peak {d_t25_c_1 1e-9} p_t25_c_
} -returnCodes error -match glob -result {*no values named p_t25_c_*}

tcltest::test sizing-cell-figures-negative {a negative delay fails} -body {
    lassign [dlyr_sizing::stimulus 1.8] points edges
    dlyr_sizing::cell_figures [dlyr_sizing_test::values {2 -2 2 2} {0.1 0.1 0.1 0.1}] $edges 25 c 1.8
} -returnCodes error -match glob -result {*not positive*}

# Return a figure set that meets every limit
proc dlyr_sizing_test::good {} {
    return {fixed_rise 0.6e-9 reach 4.5e-9 fall_ratio 0.2 high_level 0.01 low_level 0.01
        recovery -1 settled 0.5 track_22 3 track_42 -3 track_22_cold 5 track_42_cold -5
        corner_22 5 corner_42 -5}
}

tcltest::test sizing-limits-edges {a value just past each limit misses, one just inside meets} -body {
    set wrong {}
    foreach {name inside outside} {
        fixed_rise 0.699e-9 0.701e-9  reach 4.201e-9 4.199e-9  fall_ratio 0.332 0.334
        high_level 0.0499 0.0501  low_level 0.0499 0.0501
        recovery 4.9 5.1  recovery -4.9 -5.1  settled 0.99 1.01  settled -0.99 -1.01
        track_22 9.9 10.1  track_22 -9.9 -10.1  track_42 9.9 10.1  track_42 -9.9 -10.1
        track_22_cold 9.9 10.1  track_42_cold -9.9 -10.1  corner_22 9.9 10.1  corner_42 -9.9 -10.1
    } {
        set limit [dict get $dlyr_sizing::limits $name]
        if {![dlyr_sizing::judge $inside $limit] || [dlyr_sizing::judge $outside $limit]} {
            lappend wrong "$name $inside $outside"
        }
    }
    set wrong
} -result {}

tcltest::test sizing-verdicts {misses need a pending row and met figures must not have one} -body {
    set figures [dict replace [dlyr_sizing_test::good] track_22_cold 14 settled 1.2]
    set result {}
    foreach verdict [dlyr_sizing::verdicts $figures {track_22_cold listed reach old}] {
        lassign $verdict name value met state
        if {$state ne "pass"} {
            lappend result $name $state
        }
    }
    set result
} -result {reach stale settled fail track_22_cold listed}

tcltest::test sizing-verdicts-unknown {a pending row naming no figure fails} -body {
    dlyr_sizing::verdicts [dlyr_sizing_test::good] {track_99 wrong}
} -returnCodes error -match glob -result {*library:sizing:track_99*}

tcltest::test sizing-verdicts-missing {a figure that was not measured fails} -body {
    dlyr_sizing::verdicts [dict remove [dlyr_sizing_test::good] reach] {}
} -returnCodes error -match glob -result {*no figure reach*}

tcltest::test sizing-extremes-order {least and greatest in both orders} -body {
    set a {value 1.5 name a}
    set b {value -2.0 name b}
    list [lmap row [dlyr_sizing::extremes [list $a $b] value] {dict get $row name}] \
        [lmap row [dlyr_sizing::extremes [list $b $a] value] {dict get $row name}]
} -result {{b a} {b a}}

tcltest::test sizing-worst-signed-order {the worst signed value in both orders and both signs} -body {
    set limit {min -5 max 5}
    set low {value -6 name low}
    set high {value 4 name high}
    set over {value 5.5 name over}
    set under {value -5.4 name under}
    list [dict get [dlyr_sizing::worst_signed [list $low $high] value $limit] name] \
        [dict get [dlyr_sizing::worst_signed [list $high $low] value $limit] name] \
        [dict get [dlyr_sizing::worst_signed [list $over $under] value $limit] name] \
        [dict get [dlyr_sizing::worst_signed [list $under $over] value $limit] name]
} -result {low low over over}

tcltest::test sizing-worst-signed-asymmetric {an asymmetric band picks by distance past its edge} -body {
    set limit {min -1 max 5}
    dict get [dlyr_sizing::worst_signed [list {value -1.5 name a} {value 4.9 name b}] value $limit] name
} -result a

# Matching length

tcltest::test sizing-match-exact {a delay straight in length matches exactly} -body {
    set first [expr {$at12t::dlyr::segment_count * $at12t::dlyr::segment_min}]
    set points [lmap length [list $first 2.5 3.5 4.5] {list $length [expr {(0.3 + 0.4 * $length) * 1e-9}]}]
    dlyr_sizing::match_length $points [expr {(0.3 + 0.4 * 3.0) * 1e-9}]
} -result 3.000

tcltest::test sizing-match-order {the points may come in any order} -body {
    set points [lmap length {4.5 2.5 3.5} {list $length [expr {(0.3 + 0.4 * $length) * 1e-9}]}]
    dlyr_sizing::match_length $points [expr {(0.3 + 0.4 * 3.0) * 1e-9}]
} -result 3.000

tcltest::test sizing-match-outside {a target outside the sweep is refused} -body {
    dlyr_sizing::match_length {{2.5 1e-9} {3.5 1.4e-9}} 2e-9
} -returnCodes error -match glob -result {*outside the sweep*}

tcltest::test sizing-match-step {a target between two segment counts is refused} -body {
    set first [expr {$at12t::dlyr::segment_count * $at12t::dlyr::segment_min}]
    set below [expr {$first - 0.15}]
    dlyr_sizing::match_length [list [list $below 0.7e-9] [list $first 0.8e-9] {2.5 1.2e-9}] 0.75e-9
} -returnCodes error -match glob -result {*between segment counts*}

tcltest::test sizing-match-falling {a delay that falls with length is refused} -body {
    dlyr_sizing::match_length {{2.5 1.2e-9} {3.5 1.1e-9} {4.5 1.5e-9}} 1.3e-9
} -returnCodes error -match glob -result {*delay falls*}

# ngspice output

tcltest::test sizing-parse {results are read by key} -body {
    dlyr_sizing::parse sweep_tt "noise\ndly d_a 1.5e-09\ndly end 1\n" {d_a end}
} -result {d_a 1.5e-9 end 1.0}

tcltest::test sizing-parse-missing {a missing result names the run} -body {
    dlyr_sizing::parse sweep_tt "dly end 1\n" {d_a end}
} -returnCodes error -match glob -result {*run sweep_tt*no value for d_a*}

tcltest::test sizing-parse-garbled {a garbled line names the run} -body {
    dlyr_sizing::parse sweep_ss "dly d_a 1.5e-09 extra\ndly end 1\n" {d_a end}
} -returnCodes error -match glob -result {*run sweep_ss*garbled*}

tcltest::test sizing-parse-failed-measure {a failed measurement names the run} -body {
    dlyr_sizing::parse match_ff "dly d_a failed\ndly end 1\n" {d_a end}
} -returnCodes error -match glob -result {*run match_ff*not a number*}

tcltest::test sizing-parse-twice {a result printed twice fails} -body {
    dlyr_sizing::parse chain_tt "dly d_a 1\ndly d_a 2\ndly end 1\n" {d_a end}
} -returnCodes error -match glob -result {*printed twice*}

tcltest::test sizing-parse-empty {an empty output fails} -body {
    dlyr_sizing::parse chain_tt "" {d_a end}
} -returnCodes error -match glob -result {*run chain_tt*no value*}

tcltest::test sizing-no-simulator {a missing simulator fails} -setup {
    set saved $dlyr_sizing::ngspice
    set dlyr_sizing::ngspice nokit-ngspice
} -body {
    dlyr_sizing::run_decks {x /tmp/none.spice} 1
} -cleanup {
    set dlyr_sizing::ngspice $saved
} -returnCodes error -match glob -result {*not on the PATH*}

tcltest::test sizing-garbled-deck {a deck that ngspice rejects fails with the run's name} -body {
    set scratch $dlyr_sizing_test::scratch
    file mkdir $scratch
    set path [file join $scratch garbled.spice]
    set channel [open $path w]
    puts $channel "* garbled\nv1 a 0 dc 1\nr1 a\n.control\necho \"dly end 1\"\n.endc\n.end"
    close $channel
    set code [catch {
        set output [dlyr_sizing::run_decks [list garbled $path] 1]
        dlyr_sizing::parse garbled [dict get $output garbled] {d_a end}
    } message]
    list $code [string match "*garbled*" $message]
} -result {1 1}

# One point against a second simulation: the same cell in a deck of its
# own, with one rise from the operating point and one fall, read from the
# waveform by interpolation rather than by ngspice's measure
proc dlyr_sizing_test::crossing {times values level sense from} {
    set previous_time ""
    foreach time $times value $values {
        if {$time >= $from && $previous_time ne ""} {
            if {($sense eq "rise" && $previous_value < $level && $value >= $level)
                    || ($sense eq "fall" && $previous_value > $level && $value <= $level)} {
                return [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time)
                    / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    error "no $sense crossing of $level after $from"
}

tcltest::test sizing-second-simulation {one sweep point agrees with a separate deck} -body {
    set scratch $dlyr_sizing_test::scratch
    set point $dlyr_sizing_test::point
    file mkdir $scratch
    foreach name {PDK_ROOT PDK} default {/opt/pdk sky130A} {
        if {![info exists ::env($name)]} {
            set ::env($name) $default
        }
    }
    set corner {section tt vdd 1.8 temps {25}}
    set deck [dlyr_sizing::cell_deck $corner [list [list p $point]]]
    set bench [file join $scratch bench.spice]
    set channel [open $bench w]
    puts -nonewline $channel [dict get $deck text]
    close $channel

    # Separate deck: 2 ns of rise, then a fall
    set lib [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    set wave [file join $scratch second.txt]
    set second [file join $scratch second.spice]
    set channel [open $second w]
    puts $channel "* second simulation of one sizing point"
    puts $channel ".lib $lib tt"
    puts $channel [at12t::dlyr::netlist $point -name cell -junctions 1 -wiring 0.5e-15]
    puts $channel "vdd p 0 1.8\nvin in 0 pwl(0 0 1n 0 1.1n 1.8 9n 1.8 9.1n 0)\nxcell in out p 0 p 0 cell\ncl out 0 10f"
    puts $channel ".option rshunt=1e12\n.temp 25\n.control\nset num_threads=1\ntran 5p 12n"
    puts $channel "wrdata $wave v(in) v(out)\necho \"dly end 1\"\n.endc\n.end"
    close $channel
    set outputs [dlyr_sizing::run_decks [list bench $bench second $second] 2]
    set values [dlyr_sizing::parse bench [dict get $outputs bench] [dict get $deck keys]]
    set figures [dlyr_sizing::cell_figures $values [dict get $deck edges] 25 p 1.8]

    # Read the waveform: time, v(in), time, v(out)
    set channel [open $wave r]
    set times {}
    set inputs {}
    set outputs {}
    foreach line [split [read $channel] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 4} {
            lappend times [lindex $words 0]
            lappend inputs [lindex $words 1]
            lappend outputs [lindex $words 3]
        }
    }
    close $channel
    set rise [expr {[dlyr_sizing_test::crossing $times $outputs 0.9 rise 1e-9] - [dlyr_sizing_test::crossing $times $inputs 0.9 rise 1e-9]}]
    set fall [expr {[dlyr_sizing_test::crossing $times $outputs 0.9 fall 9e-9] - [dlyr_sizing_test::crossing $times $inputs 0.9 fall 9e-9]}]
    set rise_error [expr {[dict get $figures rise_settled] / $rise - 1}]
    set fall_error [expr {[dict get $figures fall] / $fall - 1}]
    dlyr_sizing::say [format "second simulation at %g um: rise %.4f against %.4f ns, fall %.4f against %.4f ns" \
        $point [expr {[dict get $figures rise_settled] * 1e9}] [expr {$rise * 1e9}] \
        [expr {[dict get $figures fall] * 1e9}] [expr {$fall * 1e9}]]
    list [expr {abs($rise_error) < 0.02}] [expr {abs($fall_error) < 0.05}]
} -result {1 1}
