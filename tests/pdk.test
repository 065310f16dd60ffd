# Builds without the PDK

namespace eval pdk_test {
    variable scratch [file join [pwd] build tests pdk]
}

proc pdk_test::say {message} {
    puts [tcltest::outputChannel] "pdk test: $message"
    flush [tcltest::outputChannel]
}

# Run make with another PDK_ROOT; returns its exit code and output lines
proc pdk_test::make {root args} {
    say "running make $args with PDK_ROOT=$root"
    set code [catch {exec env PDK_ROOT=$root make --no-print-directory {*}$args PDK_ROOT=$root 2>@1} output]

    # drop the line that exec adds for a non-zero exit
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $code [split [string trim $output] \n]]
}

# Return name, size and time of the logs that a Magic or ngspice run writes
proc pdk_test::run_logs {} {
    set files {}
    foreach pattern {build/cells/*.log build/dlyr/build.log build/char/*} {
        foreach path [lsort [glob -nocomplain $pattern]] {
            file stat $path stat
            lappend files [list $path $stat(size) $stat(mtime)]
        }
    }
    return $files
}

# A made-up PDK_ROOT: an empty folder, and one that holds the Magic set-up
# but no models
proc pdk_test::roots {} {
    variable scratch
    file delete -force $scratch
    set empty [file join $scratch nopdk]
    set partial [file join $scratch magic_only]
    file mkdir $empty [file join $partial $::env(PDK) libs.tech magic]
    set magicrc [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
    file copy $magicrc [file join $partial $::env(PDK) libs.tech magic]
    return [list $empty $partial]
}

foreach {target missing} {
    cells        libs.tech/magic/PDK.magicrc
    {dlyr L=3}   libs.tech/magic/PDK.magicrc
    lib          libs.tech/combined/sky130.lib.spice
} {
    tcltest::test pdk-missing-[lindex $target 0] "make $target stops with one line when PDK_ROOT holds no PDK" -body {
        lassign [pdk_test::roots] empty
        set before [pdk_test::run_logs]
        lassign [pdk_test::make $empty {*}$target] code lines
        set file [file join $empty $::env(PDK) [string map [list PDK $::env(PDK)] $missing]]
        list [expr {$code != 0}] [llength $lines] \
            [expr {[string first "$file is missing; PDK_ROOT is '$empty'" [lindex $lines 0]] >= 0}] \
            [expr {[pdk_test::run_logs] eq $before}]
    } -result {1 1 1 1}
}

tcltest::test pdk-missing-models {make lib names the models when the PDK holds only the Magic set-up} -body {
    lassign [pdk_test::roots] empty partial
    set before [pdk_test::run_logs]
    lassign [pdk_test::make $partial lib] code lines
    set file [file join $partial $::env(PDK) libs.tech combined sky130.lib.spice]
    list [expr {$code != 0}] [llength $lines] \
        [expr {[string first "lib: $file is missing" [lindex $lines 0]] >= 0}] \
        [expr {[pdk_test::run_logs] eq $before}]
} -result {1 1 1 1}

tcltest::test pdk-magic-only-cells {the same PDK_ROOT passes the check of make cells, which needs no models} -body {
    lassign [pdk_test::roots] empty partial
    lassign [pdk_test::make $partial -n cells] code lines
    list $code [llength [lsearch -all -glob $lines "*is missing*"]]
} -result {0 0}

tcltest::test flow-missing-block {make block names the platform's technology LEF when FLOW_HOME holds no flow, before OpenROAD starts} -body {
    pdk_test::say "running make -n block with FLOW_HOME=nokit_flow"
    set code [catch {exec make --no-print-directory -n block FLOW_HOME=nokit_flow 2>@1} output]
    set lines [lsearch -all -inline -glob [split $output \n] "*is missing*"]
    set message "block: nokit_flow/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef is missing;\
        FLOW_HOME is 'nokit_flow' and must hold OpenROAD-flow-scripts' flow folder."
    list [expr {$code != 0}] [llength $lines] [expr {[string first $message [lindex $lines 0]] >= 0}] \
        [llength [lsearch -all -glob [split $output \n] "openroad *"]]
} -result {1 1 1 0}
