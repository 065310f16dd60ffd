# at12t Tcl test runner

package require tcltest

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Read the options, with paths taken from the caller's folder
set folder $here
set missesFile [file join $here misses]
set missesName tests/misses
set outFile [file join $root build tcltest.out]

# Skip Magic's own arguments, which come before this script in argv
set script [file normalize [info script]]
set start [lsearch -exact [lmap word $argv {file normalize $word}] $script]
set words [lrange $argv [expr {$start + 1}] end]
while {[llength $words]} {
    set words [lassign $words option]
    if {$option ni {--dir --misses --out} || ![llength $words]} {
        # Report on stdout alone, because the output file is not known yet
        puts "test: bad option or missing value at '$option'; the options are --dir FOLDER, --misses FILE and --out FILE"
        puts "0 passed, 1 failed"
        exit 1
    }
    set words [lassign $words value]
    switch -- $option {
        --dir {set folder [file normalize $value]}
        --misses {set missesFile [file normalize $value]; set missesName $value}
        --out {set outFile [file normalize $value]}
    }
}
cd $root

# Keep the test report apart from Magic's own messages
file mkdir [file dirname $outFile]
tcltest::configure -outfile $outFile -errfile $outFile \
    -verbose {pass body error} -singleproc 1
proc say {line} {
    puts [tcltest::outputChannel] $line
    flush [tcltest::outputChannel]
    puts $line
}

# Stop with a failed summary line, because Magic can exit 0 on a Tcl error
set passed 0
set failed 0
proc stop {message} {
    global passed failed
    say "test: $message"
    say "$passed passed, [expr {$failed + 1}] failed"
    exit 1
}

# Read the listed misses: a test named there runs as any other, but its
# failure is counted apart and does not fail the run, and a listed test
# that passes fails, so that the list stays true
set misses [dict create]
if {[catch {open $missesFile} in]} {
    stop "cannot read $missesName: $in"
}
set number 0
foreach line [split [read $in] \n] {
    incr number
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        stop "$missesName line $number: no reason on line '$line'"
    }
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
        stop "$missesName line $number: '$name' is not a test name"
    }
    if {[dict exists $misses $name]} {
        stop "$missesName line $number: $name is listed twice"
    }
    dict set misses $name $reason
}
close $in
set missed {}
set seen {}
rename ::tcltest::test ::tcltest::test_counted
proc ::tcltest::test {name args} {
    global misses missed seen missesName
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
        say "test: $name passes but is listed in $missesName; take it off the list"
    }
}

# Collect counts from every test file rather than stopping at the first
set code [catch {
    foreach file [lsort [glob -directory $folder *.test]] {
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
    stop $::errorInfo
}
# A listed name that never ran is a stale entry
foreach name [dict keys $misses] {
    if {$name ni $seen} {
        say "test: $name is listed in $missesName but no test has that name"
        incr failed
    }
}
say "[llength $missed] listed misses: [join $missed {, }]"
say "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
