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

# Read the listed misses: a test named there runs as any other, but its
# failure is counted apart and does not fail the run, and a listed test
# that passes fails, so that the list stays true
set misses [dict create]
set in [open [file join $here misses]]
foreach line [split [read $in] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        error "tests/misses: no reason on line '$line'"
    }
    dict set misses $name $reason
}
close $in
set missed {}
set seen {}
rename ::tcltest::test ::tcltest::test_counted
proc ::tcltest::test {name args} {
    global misses missed seen
    if {![dict exists $misses $name]} {
        return [uplevel 1 [list ::tcltest::test_counted $name {*}$args]]
    }
    lappend seen $name
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test_counted $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        incr ::tcltest::numTests(Failed) -1
        lappend missed $name
        say "test: $name is a listed miss ([dict get $misses $name])"
    } else {
        incr ::tcltest::numTests(Passed) -1
        incr ::tcltest::numTests(Failed)
        say "test: $name passes but is listed in tests/misses; take it off the list"
    }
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
# A listed name that never ran is a stale entry
foreach name [dict keys $misses] {
    if {$name ni $seen} {
        say "test: $name is listed in tests/misses but no test has that name"
        incr failed
    }
}
say "[llength $missed] listed misses: [join $missed {, }]"
say "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
