# Library usage examples

namespace eval usage_test {
    variable cases [file join [pwd] tests cases usage]
    variable scratch [file join [pwd] build tests usage]
    variable typical [file join [pwd] lib at12t_tt_025C_1v80.lib]
    variable model [file join [pwd] verilog at12t.v]
    variable bench [file join [pwd] tests cases verilog dlyr_m_tb.v]
    variable pdk_liberty [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    variable flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    variable started [::tcl::clock::milliseconds]
}

proc usage_test::say {message} {
    variable started
    set line [format "usage: %s (%.1f s)" $message [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]]
    puts [tcltest::outputChannel] $line
    flush [tcltest::outputChannel]
}

# Run a tool under a 60 s limit and return its exit code and output.
# A missing tool, a time-out or a crash is an error, never an exit code.
proc usage_test::run {environment tool args} {
    foreach name [list timeout $tool] {
        if {[auto_execok $name] eq ""} {
            error "usage test: $name is not on the PATH"
        }
    }
    say "running $tool [join $args]"
    set code 0
    if {[catch {exec env {*}$environment timeout 60 $tool {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        switch -- [lindex $status 0] {
            CHILDSTATUS {set code [lindex $status 2]}
            CHILDKILLED {error "usage test: $tool was killed by [lindex $status 2]"}
            default {error "usage test: $tool did not run: $output"}
        }
    }
    if {$code == 124} {
        error "usage test: $tool timed out after 60 s"
    }
    say "$tool exited with $code"
    return [list $code $output]
}

# Run a tool that must succeed and return its output
proc usage_test::run_ok {args} {
    lassign [run {} {*}$args] code output
    if {$code != 0} {
        error "usage test: [lindex $args 0] exited with $code: [join [lrange [split $output \n] end-5 end] \n]"
    }
    return $output
}

proc usage_test::write {name text} {
    variable scratch
    file mkdir $scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc usage_test::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Copy a file into the scratch folder without the lines that match a pattern.
# A pattern that matches no line is an error, so that the copy always differs.
proc usage_test::without {path name args} {
    set lines [split [read_text $path] \n]
    foreach pattern $args {
        set kept [lsearch -all -inline -not -regexp $lines $pattern]
        if {[llength $kept] == [llength $lines]} {
            error "usage test: no line of [file tail $path] matches '$pattern'"
        }
        set lines $kept
    }
    return [write $name [join $lines \n]]
}

# STA report

# Return {rise fall} of a pin's delay from a report of exactly two paths
proc usage_test::sta_delays {report pin} {
    set paths [regexp -all -line {^Startpoint: } $report]
    if {$paths != 2} {
        error "usage test: the report holds $paths paths, not 2"
    }
    set found {}
    foreach line [split $report \n] {
        if {[string first " $pin " $line] < 0} continue
        if {![regexp {^\s*(\d+\.\d+)\s+(\d+\.\d+)\s+([v^])\s+\S+ \(\S+\)$} $line -> delay time edge]} {
            error "usage test: cannot read the report line '$line'"
        }
        set direction [expr {$edge eq "^" ? "rise" : "fall"}]
        if {[dict exists $found $direction]} {
            error "usage test: two ${direction}s at $pin"
        }
        dict set found $direction $delay
    }
    foreach direction {rise fall} {
        if {![dict exists $found $direction]} {
            error "usage test: no $direction at $pin in the report"
        }
    }
    return [list [dict get $found rise] [dict get $found fall]]
}

tcltest::test usage-sta-example {OpenSTA prints the delay cell's rise and fall behind inv_1} -body {
    set report [usage_test::run_ok sta -no_init -exit tests/cases/usage/request_sta.tcl]
    set delays [usage_test::sta_delays $report u_delay/Y]
    usage_test::say "OpenSTA: u_delay/Y rises [lindex $delays 0] ns and falls [lindex $delays 1] ns"
    list [regexp -all -line {^Startpoint: req_in \(input port\)$} $report] \
        [regexp -all -line {^Endpoint: req_out \(output port\)$} $report] $delays
} -result {2 2 {1.947 0.105}}

tcltest::test usage-sta-missing-netlist {the STA example with a missing netlist fails} -body {
    set script [usage_test::read_text [file join $usage_test::cases request_sta.tcl]]
    set copy [usage_test::write missing_sta.tcl [string map {request.v none.v} $script]]
    usage_test::sta_delays [usage_test::run_ok sta -no_init -exit $copy] u_delay/Y
} -returnCodes error -match glob -result {usage test: sta exited with 1:*cannot read file*none.v*}

tcltest::test usage-sta-no-path {a report without paths is refused} -body {
    usage_test::sta_delays "No paths found.\n" u_delay/Y
} -returnCodes error -result {usage test: the report holds 0 paths, not 2}

set usage_test::two_paths {Startpoint: req_in (input port)
   0.000    0.000 v req_in (in)
   1.947    2.055 ^ u_delay/Y (at12t_dlyr_m)
Startpoint: req_in (input port)
   0.000    0.000 ^ req_in (in)
   0.105    0.162 v u_delay/Y (at12t_dlyr_m)
}

tcltest::test usage-sta-order {the rise and fall are read by their edge, in either order of the paths} -body {
    set lines [split [string trim $usage_test::two_paths] \n]
    set swapped [join [concat [lrange $lines 3 5] [lrange $lines 0 2]] \n]
    list [usage_test::sta_delays $usage_test::two_paths u_delay/Y] [usage_test::sta_delays $swapped u_delay/Y]
} -result {{1.947 0.105} {1.947 0.105}}

tcltest::test usage-sta-garbled {a delay line without its delay is refused} -body {
    usage_test::sta_delays [string map {"   1.947    2.055 ^" "   2.055 ^"} $usage_test::two_paths] u_delay/Y
} -returnCodes error -result {usage test: cannot read the report line '   2.055 ^ u_delay/Y (at12t_dlyr_m)'}

tcltest::test usage-sta-one-edge {a report with the same edge twice is refused} -body {
    usage_test::sta_delays [string map {"0.105    0.162 v" "0.105    0.162 ^"} $usage_test::two_paths] u_delay/Y
} -returnCodes error -result {usage test: two rises at u_delay/Y}

# Icarus

# Return {rise fall} of the delay cell from the testbench's output, whose
# input rises at 20 ns and falls at 60 ns
proc usage_test::icarus_delays {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(rise|fall) (\d+\.\d+)$} $line -> edge time]} {
            if {[dict exists $found $edge]} {
                error "usage test: two ${edge}s in the Icarus output"
            }
            dict set found $edge $time
        }
    }
    foreach edge {rise fall} {
        if {![dict exists $found $edge]} {
            error "usage test: no $edge in the Icarus output"
        }
    }
    list [format %.3f [expr {[dict get $found rise] - 20}]] [format %.3f [expr {[dict get $found fall] - 60}]]
}

proc usage_test::icarus {name args} {
    variable scratch
    variable bench
    variable model
    file mkdir $scratch
    set program [file join $scratch $name.vvp]
    run_ok iverilog {*}$args -o $program $bench $model
    return [icarus_delays [run_ok vvp -n $program]]
}

tcltest::test usage-icarus-specify {with -gspecify the model delays Y as the Liberty does} -body {
    set delays [usage_test::icarus specify -gspecify]
    usage_test::say "Icarus with -gspecify: rise [lindex $delays 0] ns, fall [lindex $delays 1] ns"
    set delays
} -result {1.998 0.140}

tcltest::test usage-icarus-plain {without -gspecify Icarus ignores the specify delays} -body {
    set delays [usage_test::icarus plain]
    usage_test::say "Icarus without -gspecify: rise [lindex $delays 0] ns, fall [lindex $delays 1] ns"
    set delays
} -result {0.000 0.000}

tcltest::test usage-icarus-no-fall {output without a fall is refused} -body {
    usage_test::icarus_delays "rise 21.998\n"
} -returnCodes error -result {usage test: no fall in the Icarus output}

tcltest::test usage-icarus-garbled {a garbled time is not read as an edge} -body {
    usage_test::icarus_delays "rise 21.998\nfall 6O.140\n"
} -returnCodes error -result {usage test: no fall in the Icarus output}

# OpenROAD

# Return the cells after each step and the worst slack from the script's output
proc usage_test::openroad_result {output} {
    set found {}
    foreach {line step cells} [regexp -all -inline -line {^request: cells after (\w+): (.*)$} $output] {
        dict set found $step $cells
    }
    foreach step {remove_buffers repair_design repair_timing} {
        if {![dict exists $found $step]} {
            error "usage test: no cells after $step in the OpenROAD output"
        }
    }
    if {![regexp -line {^worst slack max (-?\d+\.\d+)$} $output -> slack]} {
        error "usage test: no worst slack in the OpenROAD output"
    }
    dict set found slack $slack
    return $found
}

proc usage_test::openroad {script} {
    variable flow
    set technology [file join $flow platforms sky130hd lef sky130_fd_sc_hd.tlef]
    if {![file exists $technology]} {
        error "usage test: no technology LEF at $technology; set FLOW_HOME"
    }
    lassign [run [list FLOW_HOME=$flow] openroad -no_init -exit $script] code output
    if {$code != 0} {
        error "usage test: openroad exited with $code: [join [lrange [split $output \n] end-5 end] \n]"
    }
    set result [openroad_result $output]
    say "OpenROAD: [join [lmap {step cells} $result {string cat "$step $cells"}] {; }]"
    return $result
}

tcltest::test usage-openroad-kept {with set_dont_touch the delay cell stays and repair_timing reports its violation} -body {
    set result [usage_test::openroad [file join $usage_test::cases request_openroad.tcl]]
    list [dict get $result remove_buffers] [dict get $result repair_design] [dict get $result repair_timing] \
        [dict get $result slack]
} -result {{u_delay u_inv u_out} {u_delay u_inv u_out} {u_delay u_inv u_out} -1.104}

tcltest::test usage-openroad-removed {without set_dont_touch remove_buffers removes the delay cell} -body {
    set copy [usage_test::without [file join $usage_test::cases request_openroad.tcl] untouched.tcl {^set_dont_touch }]
    set result [usage_test::openroad $copy]
    list [dict get $result remove_buffers] [dict get $result repair_timing] [dict get $result slack]
} -result {{u_inv u_out} {u_inv u_out} 0.928}

tcltest::test usage-openroad-repair-timing {without set_dont_touch repair_timing also removes it} -body {
    set copy [usage_test::without [file join $usage_test::cases request_openroad.tcl] timing_only.tcl \
        {^set_dont_touch } {^remove_buffers$}]
    set result [usage_test::openroad $copy]
    list [dict get $result remove_buffers] [dict get $result repair_design] [dict get $result repair_timing] \
        [dict get $result slack]
} -result {{u_delay u_inv u_out} {u_delay u_inv u_out} {u_inv u_out} 0.915}

tcltest::test usage-openroad-liberty-dont-touch {dont_touch in the Liberty does not keep the delay cell} -body {
    set liberty [usage_test::read_text $usage_test::typical]
    set start [string first {cell ("at12t_dlyr_m")} $liberty]
    set flag [string first "dont_use : true;" $liberty $start]
    if {$start < 0 || $flag < 0} {
        error "usage test: no dont_use on at12t_dlyr_m in the typical Liberty"
    }
    # insert the attribute after the delay cell's dont_use line
    set flag [expr {$flag + [string length "dont_use : true;"]}]
    set touched "[string range $liberty 0 $flag-1]\n        dont_touch : true;[string range $liberty $flag end]"
    set copy [usage_test::write touch.lib $touched]
    set script [usage_test::read_text [usage_test::without [file join $usage_test::cases request_openroad.tcl] \
        liberty_touch.tcl {^set_dont_touch }]]
    set result [usage_test::openroad [usage_test::write liberty_touch.tcl [string map [list lib/at12t_tt_025C_1v80.lib $copy] $script]]]

    # count the attribute in the delay cell's own group of the copy
    set text [usage_test::read_text $copy]
    set start [string first {cell ("at12t_dlyr_m")} $text]
    set end [string first {cell (} $text $start+1]
    set group [string range $text $start [expr {$end < 0 ? "end" : $end - 1}]]
    list [regexp -all {dont_touch : true;} $group] [dict get $result remove_buffers] \
        [dict get $result repair_timing] [dict get $result slack]
} -result {1 {u_inv u_out} {u_inv u_out} 0.928}

tcltest::test usage-openroad-no-slack {output without the worst slack is refused} -body {
    usage_test::openroad_result "request: cells after remove_buffers: u_inv\nrequest: cells after repair_design: u_inv\nrequest: cells after repair_timing: u_inv\n"
} -returnCodes error -result {usage test: no worst slack in the OpenROAD output}

tcltest::test usage-openroad-no-step {output without a step's cells is refused} -body {
    usage_test::openroad_result "request: cells after remove_buffers: u_inv\nworst slack max 0.900\n"
} -returnCodes error -result {usage test: no cells after repair_design in the OpenROAD output}

tcltest::test usage-openroad-missing-platform {a missing technology LEF fails} -body {
    set saved $usage_test::flow
    set usage_test::flow [file join $usage_test::scratch noflow]
    try {
        usage_test::openroad [file join $usage_test::cases request_openroad.tcl]
    } finally {
        set usage_test::flow $saved
    }
} -returnCodes error -match glob -result {usage test: no technology LEF at */noflow/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef; set FLOW_HOME}

tcltest::test usage-missing-tool {a tool that is not on the PATH fails} -body {
    usage_test::run {} at12t_no_such_tool
} -returnCodes error -result {usage test: at12t_no_such_tool is not on the PATH}

# Yosys

# Return each cell type and its count from the last statistics of a Yosys log
proc usage_test::yosys_cells {output} {
    set lines [split $output \n]
    set start [lindex [lsearch -all -regexp $lines {^\s+\d+ cells$}] end]
    if {$start eq ""} {
        error "usage test: no cell count in the Yosys output"
    }
    regexp {(\d+) cells} [lindex $lines $start] -> total
    set found {}
    set sum 0
    foreach line [lrange $lines $start+1 end] {
        if {![regexp {^\s+(\d+)\s+(\S+)$} $line -> count cell]} break
        dict set found $cell $count
        incr sum $count
    }
    if {$sum != $total} {
        error "usage test: the Yosys cell list adds up to $sum, not $total"
    }
    return $found
}

# Map the AND gate onto a Liberty file
proc usage_test::abc {name liberty {options {}}} {
    set script [write $name.ys [join [list \
        "read_verilog [file join $usage_test::cases and2.v]" \
        "synth -top and2" \
        "abc -liberty $liberty $options" \
        stat] \n]]
    return [run {TMPDIR=/tmp TERM=xterm} yosys -s $script]
}

# Return -dont_use options for every cell of the PDK's library but the ones given
proc usage_test::pdk_cut {keep} {
    variable pdk_liberty
    if {![file exists $pdk_liberty]} {
        error "usage test: no PDK Liberty at $pdk_liberty"
    }
    set names [regexp -all -inline {\n\s*cell\s*\(\s*"?(\w+)"?\s*\)} [read_text $pdk_liberty]]
    set options {}
    set kept 0
    foreach {match name} $names {
        if {[regexp {^sky130_fd_sc_hd__(\w+)$} $name -> short] && $short in $keep} {
            incr kept
        } else {
            lappend options -dont_use $name
        }
    }
    if {$kept != [llength $keep]} {
        error "usage test: the PDK Liberty has $kept of the cells $keep"
    }
    return $options
}

set usage_test::abc_assertion {Assertion `pDp->D < SCL_INFINITY || pDn->D < SCL_INFINITY' failed}

tcltest::test usage-yosys-at12t {abc aborts on the typical Liberty} -body {
    lassign [usage_test::abc at12t $usage_test::typical] code output
    list [expr {$code != 0}] [expr {[string first $usage_test::abc_assertion $output] >= 0}] \
        [expr {[string first "ERROR: ABC failed" $output] >= 0}]
} -result {1 1 1}

tcltest::test usage-yosys-at12t-map {ABC's older map asks for AND2 or NAND2} -body {
    lassign [usage_test::abc at12t_map $usage_test::typical {-script +strash;map}] code output
    list [expr {$code != 0}] \
        [expr {[string first "make sure that the supergate library has equivalents of AND2 or NAND2" $output] >= 0}]
} -result {1 1}

tcltest::test usage-yosys-pdk-three {the PDK's library cut to inv_1, buf_2 and nand4_1 aborts the same way} -body {
    lassign [usage_test::abc pdk_three $usage_test::pdk_liberty [usage_test::pdk_cut {inv_1 buf_2 nand4_1}]] code output
    list [expr {$code != 0}] [expr {[string first $usage_test::abc_assertion $output] >= 0}]
} -result {1 1}

tcltest::test usage-yosys-pdk-nand2 {with nand2_1 allowed the PDK's library maps the AND gate} -body {
    lassign [usage_test::abc pdk_nand2 $usage_test::pdk_liberty [usage_test::pdk_cut {inv_1 buf_2 nand4_1 nand2_1}]] code output
    set cells [usage_test::yosys_cells $output]
    usage_test::say "Yosys with nand2_1: $cells"
    list $code [lsort -stride 2 $cells]
} -result {0 {sky130_fd_sc_hd__inv_1 1 sky130_fd_sc_hd__nand2_1 1}}

tcltest::test usage-yosys-pdk-nor2 {with nor2_1 allowed the PDK's library maps the AND gate} -body {
    lassign [usage_test::abc pdk_nor2 $usage_test::pdk_liberty [usage_test::pdk_cut {inv_1 buf_2 nand4_1 nor2_1}]] code output
    set cells [usage_test::yosys_cells $output]
    usage_test::say "Yosys with nor2_1: $cells"
    list $code [lsort -stride 2 $cells]
} -result {0 {sky130_fd_sc_hd__inv_1 2 sky130_fd_sc_hd__nor2_1 1}}

tcltest::test usage-yosys-no-count {a Yosys log without statistics is refused} -body {
    usage_test::yosys_cells "End of script.\n"
} -returnCodes error -result {usage test: no cell count in the Yosys output}

tcltest::test usage-yosys-short-list {a cell list that misses a cell is refused} -body {
    usage_test::yosys_cells "        3 cells\n        2   sky130_fd_sc_hd__inv_1\n\nEnd of script.\n"
} -returnCodes error -result {usage test: the Yosys cell list adds up to 2, not 3}

tcltest::test usage-yosys-pdk-cut-missing {a cut that names a cell the PDK's library lacks fails} -body {
    usage_test::pdk_cut {inv_1 nand2_99}
} -returnCodes error -result {usage test: the PDK Liberty has 1 of the cells inv_1 nand2_99}
