# Stage bench tests: launches, margins on PWL waveforms, ports, extraction
# and the OpenSTA report

source [file join [pwd] benches stage.tcl]

namespace eval stage_test {
    variable root [pwd]
    variable scratch [file join [pwd] build tests stage]
    variable ports {VDD VSS req_in req_out}
    for {set bit 21} {$bit >= 0} {incr bit -1} {
        lappend ports "d\[$bit\]"
    }
    lappend ports {q[2]} {q[0]} {q[1]}
}

proc stage_test::folder {name} {
    variable scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc stage_test::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Write a header of one supply with the sign-off options and no models
proc stage_test::header {folder vdd} {
    set options [spice::options stage_test signoff/at12t.toml]
    write [file join $folder header.spice] "* test header\n.option $options\n.param vdd=$vdd\n"
}

# Write a block whose outputs are PWL sources. In each launch an output
# that changes ramps from its old rail to its new one, and req_out rises,
# at the times that timing gives: a command prefix called with the
# launch's name and the output (or req_out) and its edge, which returns
# {start width} in ns from the launch. final scales the rail that an
# output ramps to.
proc stage_test::block {path schedule vdd timing ports {final 1.0}} {
    variable ::stage::outputs
    variable ::stage::ramp
    variable ::stage::high
    set first [stage::expected [dict get [lindex $schedule 0] before]]
    foreach {output count} $outputs {
        set level($output) [expr {[dict get $first $output] * $vdd}]
        set points($output) [list 0 $level($output)]
    }
    set request {0 0}
    foreach launch $schedule {
        set start [dict get $launch start]
        set before [stage::expected [dict get $launch before]]
        set after [stage::expected [dict get $launch after]]
        foreach {output count} $outputs {
            set old [dict get $before $output]
            set new [dict get $after $output]
            if {$old == $new} {
                continue
            }
            lassign [{*}$timing [dict get $launch name] $output [expr {$new ? "rise" : "fall"}]] at width
            set end [expr {$new ? $final * $vdd : (1.0 - $final) * $vdd}]
            lappend points($output) [expr {$start + $at}] $level($output) \
                [expr {$start + $at + $width}] $end
            set level($output) $end
        }
        lassign [{*}$timing [dict get $launch name] req_out rise] at width
        set fall [expr {$start + $ramp + $high + 0.05}]
        lappend request [expr {$start + $at}] 0 [expr {$start + $at + $width}] $vdd \
            $fall $vdd [expr {$fall + $ramp}] 0
    }
    set lines [list "* test block of PWL outputs" ".subckt at12t_stage_flat [join $ports]"]
    foreach {output count} $outputs {
        if {$output in $ports} {
            lappend lines "v[string map {[ "" ] ""} $output] $output VSS pwl([join [lmap {time value} $points($output) {format "%.6fn %.6f" $time $value}]])"
        }
    }
    if {"req_out" in $ports} {
        lappend lines "vreq req_out VSS pwl([join [lmap {time value} $request {format "%.6fn %.6f" $time $value}]])"
    }
    lappend lines ".ends"
    write $path [join $lines \n]\n
}

# Run one schedule on a PWL block and return its rows
proc stage_test::run {name low vdd timing {final 1.0}} {
    variable ports
    set folder [folder $name]
    set header [header $folder $vdd]
    set schedule [stage::schedule $low]
    set netlist [block [file join $folder block.spice] $schedule $vdd $timing $ports $final]
    set nodes [stage::nodes $netlist]
    file mkdir [file join $folder run]
    set deck [write [file join $folder run stage.spice] \
        [stage::deck "test $name" $header $netlist $nodes $schedule]]
    spice::run_decks stage_test [list run $deck [file join $folder run ngspice.log]] 1
    return [stage::read_run [file join $folder run waves.txt] $schedule $vdd]
}

# Return the greatest error (ps) of the rows' margins against those that
# the timing gives: req_out's 50% point less the data's entry into the
# 10% band, which a ramp of either edge reaches at 90% of its width
proc stage_test::worst_error {rows timing} {
    set worst 0.0
    foreach row $rows {
        lassign [{*}$timing [dict get $row launch] [dict get $row output] [dict get $row edge]] at width
        lassign [{*}$timing [dict get $row launch] req_out rise] request request_width
        set expected [expr {($request + $request_width / 2.0 - $at - 0.9 * $width) * 1000.0}]
        set error [expr {abs([dict get $row margin] * 1e12 - $expected)}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# Timings: data rises over 0.2 ns from 1.0 ns and falls over 0.4 ns from
# 0.8 ns, so that the two edges enter the band at 1.18 and 1.16 ns while
# their 10% points from the wrong rail lie at 1.02 and 1.16 ns
proc stage_test::late {launch output edge} {
    switch -- $output,$edge {
        req_out,rise {return {1.5 0.1}}
        default {return [expr {$edge eq "rise" ? {1.0 0.2} : {0.8 0.4}}]}
    }
}

proc stage_test::early {launch output edge} {
    if {$output eq "req_out"} {
        return {0.5 0.1}
    }
    return [late $launch $output $edge]
}

# One launch's request comes sooner by a given time (ns)
proc stage_test::sooner {which by launch output edge} {
    lassign [late $launch $output $edge] at width
    if {$output eq "req_out" && $launch eq $which} {
        set at [expr {$at - $by}]
    }
    return [list $at $width]
}

# One launch's q[1] settles exactly as req_out crosses 50%, plus a delay
proc stage_test::at_limit {which delay launch output edge} {
    lassign [late $launch $output $edge] at width
    if {$launch eq $which && $output eq "q\[1\]"} {
        set at [expr {1.55 + $delay - 0.9 * $width}]
    }
    return [list $at $width]
}

tcltest::test stage-launches {every input falls and rises with the others high, then the whole word, each from the last token} -body {
    set launches [stage::launches]
    set names [lmap launch $launches {lindex $launch 0}]
    set chained 1
    set word [stage::word 1]
    foreach launch $launches {
        if {[lindex $launch 1] ne $word} {
            set chained 0
        }
        set word [lindex $launch 2]
    }
    list [llength $launches] [lrange $names 0 3] [lrange $names end-1 end] $chained \
        [stage::changed [lindex $launches 41 1] [lindex $launches 41 2]]
} -result {46 {{d[0] fall} {d[0] rise} {d[1] fall} {d[1] rise}} {{word fall} {word rise}} 1 {{d[20]}}}

tcltest::test stage-function {q[0], q[1] and q[2] are the AND of the low 4, 13 and 22 inputs} -body {
    set word [stage::word 1]
    list [stage::expected $word] [stage::expected [lreplace $word 3 3 0]] \
        [stage::expected [lreplace $word 4 4 0]] [stage::expected [lreplace $word 13 13 0]]
} -result {{{q[0]} 1 {q[1]} 1 {q[2]} 1} {{q[0]} 0 {q[1]} 0 {q[2]} 0} {{q[0]} 1 {q[1]} 0 {q[2]} 0} {{q[0]} 1 {q[1]} 1 {q[2]} 0}}

tcltest::test stage-schedule-short {the short run starts with a request that changes nothing and leaves 1 ns low before each launch} -body {
    set schedule [stage::schedule 1]
    set first [lindex $schedule 0]
    set second [lindex $schedule 1]
    list [llength $schedule] [dict get $first measured] [dict get $first name] \
        [format %.4f [expr {[dict get $second start] - [dict get $first end]}]] \
        [format %.4f [expr {[dict get [lindex [stage::schedule 20] 1] start] - [dict get [lindex [stage::schedule 20] 0] end]}]]
} -result {47 0 lead-in 1.0000 20.0000}

tcltest::test stage-ramp {inputs and req_in ramp in 0.1 / 0.6 ns, the SDC's 20% to 80% transition of 0.1 ns} -body {
    set stimulus [stage::stimulus [lrange [stage::schedule 20] 0 1]]
    lassign [lrange [dict get $stimulus req_in] 2 5] start low rise high
    lassign [lrange [dict get $stimulus {d[0]}] 2 5] from before to after
    list [format %.5f [expr {$rise - $start}]] $low $high [format %.5f [expr {$to - $from}]] $before $after
} -result {0.16667 0 1 0.16667 1 0}

tcltest::test stage-margin-late-1v8 {request after the data, both data edges, 1.8 V, 20 ns low: every margin exact to 1 ps} -body {
    set rows [stage_test::run late_1v8 20 1.8 stage_test::late]
    set least [stage::least $rows]
    list [llength $rows] [expr {[stage_test::worst_error $rows stage_test::late] < 1.0}] \
        [stage::ps [dict get $least margin]] [lsort -unique [lmap row $rows {dict get $row edge}]]
} -result {84 1 370.0 {fall rise}}

tcltest::test stage-margin-early-1v6 {request before the data, both data edges, 1.6 V, 1 ns low: every margin exact to 1 ps} -body {
    set rows [stage_test::run early_1v6 1 1.6 stage_test::early]
    set least [stage::least $rows]
    list [llength $rows] [expr {[stage_test::worst_error $rows stage_test::early] < 1.0}] \
        [stage::ps [dict get $least margin]] [lsort -unique [lmap row $rows {dict get $row low}]]
} -result {84 1 -630.0 1}

tcltest::test stage-least-order {the least margin is found with the smaller value first and last} -body {
    set rows [list [dict create launch a margin 5e-12] [dict create launch b margin 3e-12] \
        [dict create launch c margin 4e-12]]
    list [dict get [stage::least $rows] launch] [dict get [stage::least [lreverse $rows]] launch]
} -result {b b}

tcltest::test stage-least-order-waves {a launch with a sooner request sets the margin, early or late in the run} -body {
    set one [stage_test::run sooner_one 20 1.8 {stage_test::sooner {d[1] fall} 0.05}]
    set two [stage_test::run sooner_two 20 1.8 {stage_test::sooner {word rise} 0.08}]
    set three [stage_test::run sooner_three 20 1.8 {stage_test::sooner {d[1] fall} 0.08}]
    lmap rows [list $one $two $three] {
        set least [stage::least $rows]
        list [dict get $least launch] [stage::ps [dict get $least margin]]
    }
} -result {{{d[1] fall} 340.0} {{word rise} 290.0} {{d[1] fall} 310.0}}

tcltest::test stage-margin-at-limit {data that settles exactly as req_out crosses 50% gives 0 ps, and 1 ps later -1 ps} -body {
    set at [stage_test::run at_limit 20 1.8 {stage_test::at_limit {d[5] rise} 0.0}]
    set past [stage_test::run past_limit 20 1.8 {stage_test::at_limit {d[5] rise} 0.001}]
    lmap rows [list $at $past] {
        set least [stage::least $rows]
        list [dict get $least launch] [dict get $least output] [format %.1f [expr {abs([dict get $least margin] * 1e12) < 0.05 ? 0.0 : [dict get $least margin] * 1e12}]]
    }
} -result {{{d[5] rise} {q[1]} 0.0} {{d[5] rise} {q[1]} -1.0}}

tcltest::test stage-band-inside {an output that ends at 90.1% of VPWR has settled} -body {
    set rows [stage_test::run band_inside 20 1.8 stage_test::late 0.901]
    llength $rows
} -result 84

tcltest::test stage-band-outside {an output that ends at 89.9% of VPWR fails with its launch named} -body {
    stage_test::run band_outside 20 1.8 stage_test::late 0.899
} -returnCodes error -match glob -result {stage: launch 'd\[0\] fall' after 20 ns low: q\[0\] ends at 0.182 V, not within 10% of VGND}

tcltest::test stage-waves-missing {a run that wrote no waveforms fails with its launches named} -body {
    set folder [stage_test::folder waves_missing]
    stage::read_run [file join $folder waves.txt] [stage::schedule 20] 1.8
} -returnCodes error -match glob -result {*waves.txt does not exist; launches 'd\[0\] fall' to 'word rise' after 20 ns low are lost}

tcltest::test stage-waves-garbled {a garbled line fails with the launch whose window it falls in} -body {
    set folder [stage_test::folder waves_garbled]
    set lines [list "time v(q0) v(q1) v(q2) v(req_out)" "0 1.8 1.8 1.8 0" "77.2e-9 1.8 1.8 1.8 0" \
        "77.3e-9 1.8 1.8 x 0"]
    set path [stage_test::write [file join $folder waves.txt] [join $lines \n]\n]
    stage::read_run $path [stage::schedule 20] 1.8
} -returnCodes error -match glob -result {*line 4, after 7.72e-08 s, holds 'x', no number; launch 'd\[1\] fall' after 20 ns low is lost}

tcltest::test stage-waves-short-line {a line with a column missing fails} -body {
    set folder [stage_test::folder waves_short]
    set lines [list "time v(q0) v(q1) v(q2) v(req_out)" "0 1.8 1.8 1.8 0" "1e-9 1.8 1.8 0"]
    set path [stage_test::write [file join $folder waves.txt] [join $lines \n]\n]
    stage::read_run $path [stage::schedule 20] 1.8
} -returnCodes error -match glob -result {*line 3, after 0 s, is garbled: '1e-9 1.8 1.8 0'; launch 'd\[0\] fall' after 20 ns low is lost}

tcltest::test stage-waves-truncated {waveforms that end inside a launch's window fail with the launch named} -body {
    set folder [stage_test::folder waves_truncated]
    set lines [list "time v(q0) v(q1) v(q2) v(req_out)" "0 1.8 1.8 1.8 0" "21e-9 1.8 1.8 1.8 0" \
        "21.2e-9 0 0 0 0" "22e-9 0 0 0 0" "22.1e-9 0 0 0 1.8" "40e-9 0 0 0 1.8"]
    set path [stage_test::write [file join $folder waves.txt] [join $lines \n]\n]
    stage::read_run $path [stage::schedule 20] 1.8
} -returnCodes error -match glob -result {stage: launch 'd\[0\] rise' after 20 ns low: the waveforms end at 4e-08 s, before its window ends}

tcltest::test stage-nodes-by-name {the block's ports are connected by name, in the order of its subcircuit} -body {
    set folder [stage_test::folder nodes]
    set path [stage_test::block [file join $folder block.spice] [stage::schedule 20] 1.8 stage_test::late $stage_test::ports]
    set nodes [stage::nodes $path]
    list [lrange [dict keys $nodes] 0 4] [dict get $nodes {d[21]}] [dict get $nodes {q[2]}] [dict get $nodes VSS]
} -result {{VDD VSS req_in req_out {d[21]}} d21 q2 0}

tcltest::test stage-nodes-missing {a block without req_out fails with the port named} -body {
    set folder [stage_test::folder nodes_missing]
    set ports [lsearch -all -inline -not -exact $stage_test::ports req_out]
    stage::nodes [stage_test::block [file join $folder block.spice] [stage::schedule 20] 1.8 stage_test::late $ports]
} -returnCodes error -result {stage: the extracted block has no port req_out}

tcltest::test stage-nodes-unknown {a block with a port that the stage lacks fails} -body {
    set folder [stage_test::folder nodes_unknown]
    set ports [concat $stage_test::ports {d[22]}]
    stage::nodes [stage_test::block [file join $folder block.spice] [stage::schedule 20] 1.8 stage_test::late $ports]
} -returnCodes error -result {stage: the extracted block has a port d[22] that the stage does not}

tcltest::test stage-extract-no-block {extraction fails when the routed GDS is missing} -body {
    stage::extract [file join $stage_test::scratch nothing.gds] [stage_test::folder extract_none]
} -returnCodes error -match glob -result {stage: no routed block at *nothing.gds; run make block first}

tcltest::test stage-extract-no-netlist {extraction of a GDS without the stage writes no netlist and fails} -body {
    stage::extract build/gds/at12t_inv_1.gds [stage_test::folder extract_wrong]
} -returnCodes error -match glob -result {stage: Magic wrote no netlist of at12t_stage (stage: extraction failed: the GDS holds no cell at12t_stage), see *extract.log}

tcltest::test stage-extract-block {the routed block extracts with all its ports, its transistors and wire resistance on its signals and rails, and keeps the rails once the mesh is merged} -body {
    set folder [stage_test::folder extract_block]
    set netlist [stage::extract build/block/at12t_stage.gds $folder]
    set text [spice::read_text stage_test $netlist netlist]
    set devices [regexp -all -line {^X\S+ .* sky130_fd_pr__[np]fet_01v8} $text]
    set wires [regexp -all -line {^R\S+ (d|q|req_)\S* } $text]
    set rails [regexp -all -line {^R\S+ (VDD|VSS)\S* } $text]
    lassign [stage::merge_mesh $netlist [file join $folder merged.spice]] merged counts
    set left [regexp -all -line {^R\S+ (VDD|VSS)\S* } [spice::read_text stage_test $merged merged]]
    list [llength [dict keys [stage::nodes $merged]]] $devices [expr {$wires > 20}] \
        [expr {[dict get $counts VDD] > 100 && [dict get $counts VSS] > 100}] [expr {$left > 100 && $left < $rails}]
} -result {29 114 1 1 1}

tcltest::test stage-mesh-merge {supply nodes that the pin reaches through resistors below 20 ohm become the pin, and nothing past them} -body {
    set folder [stage_test::folder mesh]
    set lines {
        ".subckt at12t_stage_flat VDD VSS a"
        "R1 VDD VDD.n1 1"
        "R2 VDD.n1 VDD.n2 19.9"
        "R3 VDD.n2 VDD.t1 20.1"
        "R4 VDD.n1 VDD.t2 5"
        "R5 VSS VSS.n1 100"
        "R6 a.n1 a 1"
        "X0 VDD.t1 a VDD.n2 VDD.t2 sky130_fd_pr__pfet_01v8 w=1 l=0.15"
        "C1 VDD.n1 VDD 1f"
        "C2 VDD.t1 0 1f"
        ".ends"
    }
    set netlist [stage_test::write [file join $folder block.spice] [join $lines \n]\n]
    lassign [stage::merge_mesh $netlist [file join $folder merged.spice]] path merged
    list $merged [split [string trim [spice::read_text stage_test $path merged]] \n]
} -result {{VDD 3 VSS 0} {{.subckt at12t_stage_flat VDD VSS a} {R3 VDD VDD.t1 20.1} {R5 VSS VSS.n1 100} {R6 a.n1 a 1} {X0 VDD.t1 a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15} {C2 VDD.t1 0 1f} .ends}}

tcltest::test stage-mesh-garbled {a resistor without a value fails} -body {
    set folder [stage_test::folder mesh_garbled]
    set netlist [stage_test::write [file join $folder block.spice] ".subckt at12t_stage_flat VDD\nR1 VDD VDD.n1 ohms\n.ends\n"]
    stage::merge_mesh $netlist [file join $folder merged.spice]
} -returnCodes error -match glob -result {stage: *block.spice: garbled resistor 'R1 VDD VDD.n1 ohms'}

tcltest::test stage-sta-report {OpenSTA's slowest data path and the request path are read with their start edge} -body {
    set path tests/cases/stage/sta_tt.txt
    set paths [stage::sta_paths [spice::read_text stage_test $path report] $path]
    list [dict get $paths data start] [dict get $paths data edge] [dict get $paths data end] \
        [format %.4f [expr {[dict get $paths data arrival] * 1e9}]] \
        [dict get $paths request start] [format %.4f [expr {[dict get $paths request arrival] * 1e9}]]
} -result {{d[0]} rise {q[2]} 1.5678 req_in 2.0058}

tcltest::test stage-sta-one-path {a report with one path fails} -body {
    set text [spice::read_text stage_test tests/cases/stage/sta_tt.txt report]
    stage::sta_paths [string range $text 0 [string first "Startpoint: req_in" $text]-1] one.log
} -returnCodes error -result {stage: one.log holds 1 paths, not the data and request paths}

tcltest::test stage-sta-no-edge {a path whose start has no edge fails} -body {
    set text [spice::read_text stage_test tests/cases/stage/sta_tt.txt report]
    stage::sta_paths [string map {"^ d\[0\] (in)" "d\[0\] (in)"} $text] edge.log
} -returnCodes error -result {stage: edge.log: no edge of the data path's start d[0]}

tcltest::test stage-compare-missing-launch {the hand check fails when no launch matches OpenSTA's path} -body {
    set rows [list [dict create launch {d[1] rise} low 20 output {q[2]} half 1.5e-9 request 1.9e-9]]
    stage::compare_data $rows [dict create start {d[0]} edge rise end {q[2]} arrival 1.5678e-9]
} -returnCodes error -result {stage: no launch 'd[0] rise' moved q[2]}

tcltest::test stage-compare-delays {the hand check takes the bench's delay less OpenSTA's, over OpenSTA's} -body {
    set rows [list [dict create launch {d[0] rise} low 1 output {q[2]} half 1.0e-9 request 1.0e-9] \
        [dict create launch {d[0] rise} low 20 output {q[2]} half 1.6e-9 request 1.9e-9]]
    list [format %.3f [lindex [stage::compare_data $rows [dict create start {d[0]} edge rise end {q[2]} arrival 2.0e-9]] 2]] \
        [format %.3f [lindex [stage::compare_request [lreverse $rows] [dict create arrival 2.0e-9]] 2]] \
        [stage::error_pct 1.9e-9 0.0]
} -result {-20.000 -5.000 {}}
