# at12t Tcl test runner

package require tcltest

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# Keep the test report apart from Magic's own messages
file mkdir build
tcltest::configure -outfile build/tcltest.out -errfile build/tcltest.out \
    -verbose {pass body error} -singleproc 1
proc say {line} {
    puts [tcltest::outputChannel] $line
    flush [tcltest::outputChannel]
    puts $line
}

# Collect counts from every test file rather than stopping at the first
set passed 0
set failed 0
set code [catch {
    foreach file [lsort [glob -directory $here *.test]] {
        say "test: [file tail $file]"
        source $file
        incr passed $tcltest::numTests(Passed)
        incr failed $tcltest::numTests(Failed)
        foreach counter {Total Passed Skipped Failed} {set tcltest::numTests($counter) 0}
        if {[array size tcltest::skippedBecause]} {
            error "tests were skipped in [file tail $file]: [array names tcltest::skippedBecause]"
        }
    }
} message]
if {$code} {
    say "test: $::errorInfo"
    say "$passed passed, [expr {$failed + 1}] failed"
    exit 1
}
say "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
