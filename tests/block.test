# Block flow and GDS writer tests: each fails, rather than writing a block,
# when an input it needs is missing

namespace eval block_test {
    variable root [pwd]
    variable scratch [file join [pwd] build tests block]
    variable magicrc $::env(PDK_ROOT)/$::env(PDK)/libs.tech/magic/$::env(PDK).magicrc
}

# Make an empty project folder of its own with the given files of the
# project copied into it, and return its path
proc block_test::folder {name files} {
    variable root
    variable scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach file $files {
        file mkdir [file join $folder [file dirname $file]]
        file copy [file join $root $file] [file join $folder $file]
    }
    return $folder
}

# Run a tool in a folder under a 120 s limit; return its exit code and the
# lines of its output that start with the given glob pattern
proc block_test::run {folder word tool args} {
    set code 0
    if {[catch {exec sh -c "cd '$folder' && exec timeout 120 \"\$@\"" sh $tool {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "block test: $tool did not run: $output"
        }
        set code [lindex $status 2]
    }
    if {$code == 124} {
        error "block test: $tool ran past 120 s"
    }
    return [list $code [lsearch -all -inline -glob [split $output \n] "$word*"]]
}

tcltest::test block-gds-no-def {the GDS writer fails when the routed DEF is missing} -body {
    set folder [block_test::folder gds_no_def {block/gds.tcl}]
    block_test::run $folder block: magic -dnull -noconsole -rcfile $block_test::magicrc block/gds.tcl
} -result {1 {{block: GDS not written: build/block/at12t_stage.def is missing}}}

tcltest::test block-gds-no-cells {the GDS writer fails when no cell GDS has been built} -body {
    set folder [block_test::folder gds_no_cells {block/gds.tcl}]
    file mkdir [file join $folder build block]
    close [open [file join $folder build block at12t_stage.def] w]
    block_test::run $folder block: magic -dnull -noconsole -rcfile $block_test::magicrc block/gds.tcl
} -result {1 {{block: GDS not written: no cell GDS in build/gds; run make cells first}}}

tcltest::test block-flow-unknown-master {the flow stops on a netlist cell that the library lacks, and writes no DEF} -body {
    set folder [block_test::folder flow_nokit {block/flow.tcl block/stage.v block/stage.sdc}]
    foreach file [glob -directory $block_test::root lef/*.lef lib/*.lib] {
        set name [file join [file tail [file dirname $file]] [file tail $file]]
        file mkdir [file join $folder [file dirname $name]]
        file copy $file [file join $folder $name]
    }
    set path [file join $folder block stage.v]
    set in [open $path]
    set text [read $in]
    close $in
    set out [open $path w]
    puts -nonewline $out [string map {"at12t_inv_1   u_inv_6" "at12t_nokit_1 u_inv_6"} $text]
    close $out
    lassign [block_test::run $folder {\[ERROR ORD} openroad -exit -no_init block/flow.tcl] code lines
    list $code [llength $lines] [file exists [file join $folder build block at12t_stage.def]]
} -result {1 1 0}

tcltest::test block-fault-no-dont-touch {the dont_touch fault's flow loses the delay master and keeps both request ports, and the stage bench still reads them} -body {
    set folder [block_test::folder no_dont_touch {block/flow.tcl block/stage.v block/stage.sdc block/gds.tcl}]
    foreach file [glob -directory $block_test::root lef/*.lef lib/*.lib build/gds/*.gds] {
        set name [string range $file [string length $block_test::root/] end]
        file mkdir [file join $folder [file dirname $name]]
        file copy $file [file join $folder $name]
    }
    lassign [block_test::run $folder patching patch -p1 -i $block_test::root/tests/faults/no_dont_touch.patch] code
    if {$code != 0} {
        error "the patch does not apply"
    }
    lassign [block_test::run $folder block: openroad -exit -no_init block/flow.tcl] code
    set in [open [file join $folder build block at12t_stage.v]]
    set netlist [read $in]
    close $in
    set in [open [file join $folder build block at12t_stage.def]]
    set def [read $in]
    close $in
    set pins {}
    foreach {line pin net} [regexp -all -inline -line {^\s*- (req_\S+) \+ NET (\S+)} $def] {
        lappend pins $pin $net
    }
    lassign [block_test::run $folder block: magic -dnull -noconsole -rcfile $block_test::magicrc block/gds.tcl] gds
    source [file join $block_test::root benches stage.tcl]
    set extracted [stage::extract [file join $folder build block at12t_stage.gds] [file join $folder extract]]
    set nodes [stage::nodes $extracted]
    list $code [regexp -all {at12t_dlyr_m} $netlist] $pins $gds \
        [dict get $nodes req_in] [dict get $nodes req_out]
} -result {0 0 {req_in req_in req_out req_in} 0 req_in req_out}
