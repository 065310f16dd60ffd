# Solver options of the sign-off configuration

source [file join [pwd] benches spice.tcl]

namespace eval spice_options_test {
    variable scratch [file join [pwd] build tests spice_options]
}

# Write a configuration of the given lines and return its path
proc spice_options_test::config {name lines} {
    variable scratch
    file mkdir $scratch
    set path [file join $scratch $name.toml]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

tcltest::test spice-options-library {the library's configuration gives the sign-off options} -body {
    spice::options test signoff/at12t.toml
} -result {rshunt=1e15 reltol=1e-5 chgtol=1e-15}

tcltest::test spice-options-section {only the line under [spice] counts, with a comment after it} -body {
    spice::options test [spice_options_test::config section {
        {[library]} {options = "rshunt=1"} {[[bench]]} {options = "rshunt=2"}
        {[spice]} {options = "rshunt=1e15 reltol=1e-5"   # sign-off} {[[fault]]}}]
} -result {rshunt=1e15 reltol=1e-5}

foreach {label lines message} {
    none     {{[library]} {options = "rshunt=1"}}          {has no options line under [spice]}
    garbled  {{[spice]} {options = rshunt=1e15}}           {line 2: garbled options line 'options = rshunt=1e15'}
    open     {{[spice]} {options = "rshunt=1e15}}          {line 2: garbled options line 'options = "rshunt=1e15'}
    empty    {{[spice]} {options = "  "}}                  {line 2: the options under [spice] are empty}
    twice    {{[spice]} {options = "a=1"} {options = "a=2"}} {has 2 options lines under [spice]}
} {
    tcltest::test spice-options-$label "a configuration with its options $label is refused" -body {
        set path [spice_options_test::config $label $lines]
        set code [catch {spice::options test $path} message]
        list $code [expr {[string first "test: $path" $message] == 0}] [expr {[string first $message_want $message] >= 0}]
    } -setup [list set message_want $message] -result {1 1 1}
}

tcltest::test spice-options-missing {a missing configuration is refused with its path} -body {
    list [catch {spice::options test build/tests/spice_options/absent.toml} message] $message
} -result {1 {test: sign-off configuration build/tests/spice_options/absent.toml does not exist}}
