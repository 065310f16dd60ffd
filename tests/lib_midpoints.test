# Midpoint study of the Liberty tables

source [file join [pwd] benches lib_midpoints.tcl]

namespace eval midpoints_test {
    # A 2 x 2 table from 0.1 to 0.3 ns and 0.01 to 0.03 pF, read at its centre
    # as (1 + 1 + 1 + 1) / 4 = 1 ns
    variable table {cell_rise d {{index_1 {{0.1, 0.3}}} {index_2 {{0.01, 0.03}}} {values {{1, 1} {1, 1}}}} {}}
}

# Return {misses} of one fresh figure at the table's centre
proc midpoints_test::misses {fresh} {
    variable table
    lindex [midpoints::compare $table [list [list $fresh]] {0.2} {0.02} test] 1
}

tcltest::test midpoints-between {the probe points lie halfway between the index points} -body {
    midpoints::between {0.1 0.3 0.5}
} -result {0.2 0.4}

tcltest::test midpoints-inside {a table 4.9% fast is no miss} -body {
    midpoints_test::misses [expr {1.0 / 0.951}]
} -result 0

tcltest::test midpoints-past-share {a table 5.1% and 51 ps fast is a miss} -body {
    midpoints_test::misses [expr {1.0 / 0.949}]
} -result 1

tcltest::test midpoints-slow-past-share {a table 5.1% slow is a miss too} -body {
    midpoints_test::misses [expr {1.0 / 1.051}]
} -result 1

tcltest::test midpoints-within-ps {a table 10% fast but 1.9 ps off is no miss} -body {
    variable table
    set small {cell_rise d {{index_1 {{0.1, 0.3}}} {index_2 {{0.01, 0.03}}} {values {{0.017, 0.017} {0.017, 0.017}}}} {}}
    lindex [midpoints::compare $small {{0.0189}} {0.2} {0.02} test] 1
} -result 0

tcltest::test midpoints-missing {a missing fresh figure fails} -body {
    midpoints::compare $midpoints_test::table {{}} {0.2} {0.02} test
} -returnCodes error -result {midpoints: test has no fresh figure at slew 0.2 ns, load 0.02 pF}

tcltest::test midpoints-worst-first {the greater miss wins when it comes first} -body {
    lindex [midpoints::worst {{a 0 0 0 -9.0 0 1} {b 0 0 0 4.0 0 1}}] 0
} -result a

tcltest::test midpoints-worst-second {the greater miss wins when it comes second} -body {
    lindex [midpoints::worst {{b 0 0 0 4.0 0 1} {a 0 0 0 -9.0 0 1}}] 0
} -result a

tcltest::test midpoints-worst-miss-first {a miss wins over a greater error that is no miss} -body {
    lindex [midpoints::worst {{a 0 0 0 -9.0 0 0} {b 0 0 0 4.0 0 1}}] 0
} -result b

tcltest::test midpoints-worst-empty {no rows fail} -body {
    midpoints::worst {}
} -returnCodes error -result {midpoints: no rows to pick the worst from}
