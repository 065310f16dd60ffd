# Test runner and misses file tests

namespace eval misses_runner_test {
    variable scratch [file join [pwd] build tests misses_runner]
    variable runner [file join [pwd] tests all.tcl]
}

# Write a case folder with one passing and one failing test and, when given, a misses file
proc misses_runner_test::write {name args} {
    variable scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    set out [open [file join $folder cases.test] w]
    puts $out {tcltest::test passes {one and one make two} -body {expr {1 + 1}} -result 2}
    puts $out {tcltest::test fails {one and one do not make three} -body {expr {1 + 1}} -result 3}
    close $out
    if {[llength $args]} {
        set out [open [file join $folder misses] w]
        puts $out [lindex $args 0]
        close $out
    }
    return $folder
}

# Run the runner on a case folder and return its exit status, whether the
# expected message was printed, and its last line
proc misses_runner_test::run {name pattern args} {
    variable scratch
    variable runner
    set folder [file join $scratch $name]
    puts "test: running the runner on $name"
    set code [catch {
        exec tclsh $runner --dir $folder --misses [file join $folder misses] \
            --out [file join $folder tcltest.out] {*}$args 2>@1
    } output options]
    set status 0
    if {$code} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "misses runner test: runner on $name did not run: $output"
        }
        set status [lindex $errorcode 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set lines [split [string trimright $output \n] \n]
    set message missing
    if {[string match $pattern $output]} {set message found}
    return [list exit $status message $message last [lindex $lines end]]
}

tcltest::test misses-runner-listed-miss {a listed test that fails is reported and the run passes} -setup {
    misses_runner_test::write listed-miss "fails  three is expected on purpose"
} -body {
    misses_runner_test::run listed-miss "*test: fails is a listed miss (three is expected on purpose)*1 listed misses: fails*"
} -result {exit 0 message found last {1 passed, 0 failed}}

tcltest::test misses-runner-listed-pass {a listed test that passes fails the run} -setup {
    misses_runner_test::write listed-pass "fails  three is expected\npasses  kept on the list"
} -body {
    misses_runner_test::run listed-pass "*test: passes passes but is listed in */misses; take it off the list*"
} -result {exit 1 message found last {0 passed, 1 failed}}

tcltest::test misses-runner-stale-name {a listed name that no test has fails the run} -setup {
    misses_runner_test::write stale-name "fails  three is expected\nretired  no longer in any file"
} -body {
    misses_runner_test::run stale-name "*test: retired is listed in */misses but no test has that name*"
} -result {exit 1 message found last {1 passed, 1 failed}}

tcltest::test misses-runner-no-reason {a listed name without a reason fails the run} -setup {
    misses_runner_test::write no-reason "# comment\n\nfails"
} -body {
    misses_runner_test::run no-reason "*test: */misses line 3: no reason on line 'fails'*"
} -result {exit 1 message found last {0 passed, 1 failed}}

tcltest::test misses-runner-blank-reason {a name followed only by blanks has no reason} -setup {
    misses_runner_test::write blank-reason "fails  \t "
} -body {
    misses_runner_test::run blank-reason "*test: */misses line 1: no reason on line*"
} -result {exit 1 message found last {0 passed, 1 failed}}

tcltest::test misses-runner-bad-name {a listed name with a character no test name has fails the run} -setup {
    misses_runner_test::write bad-name "fails:  three is expected"
} -body {
    misses_runner_test::run bad-name "*test: */misses line 1: 'fails:' is not a test name*"
} -result {exit 1 message found last {0 passed, 1 failed}}

tcltest::test misses-runner-listed-twice {a name listed twice fails the run} -setup {
    misses_runner_test::write listed-twice "fails  three is expected\nfails  three again"
} -body {
    misses_runner_test::run listed-twice "*test: */misses line 2: fails is listed twice*"
} -result {exit 1 message found last {0 passed, 1 failed}}

tcltest::test misses-runner-no-misses-file {a missing misses file fails the run} -setup {
    misses_runner_test::write no-misses-file
} -body {
    misses_runner_test::run no-misses-file "*test: cannot read */misses: *no such file or directory*"
} -result {exit 1 message found last {0 passed, 1 failed}}

tcltest::test misses-runner-broken-file {an error while a test file is read fails the run} -setup {
    set folder [misses_runner_test::write broken-file "fails  three is expected"]
    set out [open [file join $folder broken.test] w]
    puts $out {error "broken.test cannot be read"}
    close $out
} -body {
    misses_runner_test::run broken-file "*test: broken.test cannot be read*"
} -result {exit 1 message found last {0 passed, 1 failed}}

tcltest::test misses-runner-no-test-files {a folder without test files fails the run} -setup {
    set folder [misses_runner_test::write no-test-files "fails  three is expected"]
    file delete [file join $folder cases.test]
} -body {
    misses_runner_test::run no-test-files "*test: no files matched glob pattern*"
} -result {exit 1 message found last {0 passed, 1 failed}}

tcltest::test misses-runner-unknown-option {an unknown option fails the run} -setup {
    misses_runner_test::write unknown-option "fails  three is expected"
} -body {
    misses_runner_test::run unknown-option "*test: bad option or missing value at '--mises'*" --mises elsewhere
} -result {exit 1 message found last {0 passed, 1 failed}}

tcltest::test misses-runner-missing-value {an option without its value fails the run} -setup {
    misses_runner_test::write missing-value "fails  three is expected"
} -body {
    misses_runner_test::run missing-value "*test: bad option or missing value at '--out'*" --out
} -result {exit 1 message found last {0 passed, 1 failed}}
