# Verilog models: the writer, its Liberty reader and the delay cell in Icarus

source [file join [pwd] char verilog.tcl]

namespace eval verilog_test {
    variable cases [file join [pwd] tests cases verilog]
    variable scratch [file join [pwd] build tests verilog]
    variable model [file join [pwd] verilog at12t.v]
    variable typical [file join [pwd] lib at12t_tt_025C_1v80.lib]
}

proc verilog_test::say {message} {
    puts [tcltest::outputChannel] "verilog test: $message"
    flush [tcltest::outputChannel]
}

proc verilog_test::write {name text} {
    variable scratch
    file mkdir $scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc verilog_test::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Return {rise fall} of a cell's path from its specify block
proc verilog_test::specify {path cell related} {
    set text [read_text $path]
    if {![regexp "module $cell \\(.*?endmodule" $text body]} {
        error "verilog test: no module $cell in $path"
    }
    if {![regexp "\\($related => \\w+\\) = \\((\\S+), (\\S+)\\);" $body -> rise fall]} {
        error "verilog test: no path from $related in $cell"
    }
    return [list $rise $fall]
}

# Return the delay table of one arc from a Liberty file
proc verilog_test::table {path cell related name} {
    set library [verilog::read_liberty $path]
    foreach group [verilog::groups $library cell] {
        if {[lindex $group 1 0] ne $cell} continue
        foreach pin [verilog::groups $group pin] {
            foreach timing [verilog::groups $pin timing] {
                if {[verilog::attribute $timing related_pin] eq $related} {
                    return [lindex [verilog::groups $timing $name] 0]
                }
            }
        }
    }
    error "verilog test: no $name table of $cell from $related in $path"
}

# The committed model against the committed Liberty

tcltest::test verilog-dlyr-distinct {the delay cell's path has distinct rise and fall delays} -body {
    lassign [verilog_test::specify $verilog_test::model at12t_dlyr_m A] rise fall
    verilog_test::say "at12t_dlyr_m: (A => Y) = ($rise, $fall)"
    expr {$rise > 1.5 && $rise < 2.5 && $fall < 0.333 * $rise}
} -result 1

tcltest::test verilog-from-liberty {each specify delay is the typical Liberty's at 0.1 ns and 0.01 pF} -body {
    set misses {}
    foreach {cell related} {at12t_inv_1 A at12t_buf_2 A at12t_nand4_1 D at12t_dlyr_m A} {
        lassign [verilog_test::specify $verilog_test::model $cell $related] rise fall
        foreach value [list $rise $fall] name {cell_rise cell_fall} {
            set table [verilog_test::table $verilog_test::typical $cell $related $name]
            set want [verilog::lookup $table 0.1 0.01 "$cell $name"]
            if {abs($value - $want) > 0.00006} {
                lappend misses "$cell $name $value against $want"
            }
        }
    }
    set misses
} -result {}

tcltest::test verilog-icarus-dlyr {in Icarus, Y rises after the rise delay and falls after the fall delay} -body {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "verilog test: $tool is not on the PATH"
        }
    }
    file mkdir $verilog_test::scratch
    set program [file join $verilog_test::scratch dlyr_m_tb.vvp]
    exec iverilog -gspecify -o $program [file join $verilog_test::cases dlyr_m_tb.v] $verilog_test::model
    set output [exec vvp -n $program]
    lassign [verilog_test::specify $verilog_test::model at12t_dlyr_m A] rise fall
    verilog_test::say "Icarus printed [join [split [string trim $output] \n] {; }]"
    set times {}
    foreach line [split $output \n] {
        if {[regexp {^(rise|fall) (\S+)$} $line -> edge time]} {
            lappend times $edge $time
        }
    }
    list [expr {[llength $times] == 4}] \
        [expr {abs([lindex $times 1] - (20 + $rise)) < 0.0015}] \
        [expr {abs([lindex $times 3] - (60 + $fall)) < 0.0015}] [lindex $times 0] [lindex $times 2]
} -result {1 1 1 rise fall}

# Liberty reader and table lookup

tcltest::test verilog-lookup-hand {a table lookup between points is bilinear} -body {
    set path [verilog_test::write table.lib {library (t) {
    cell (c) {
        pin (Y) {
            timing () {
                cell_rise (d) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.03");
                    values ("1.0, 2.0", \
                        "3.0, 5.0");
                }
            }
        }
    }
}
}]
    set library [verilog::read_liberty $path]
    set table [lindex [verilog::groups [lindex [verilog::groups [lindex [verilog::groups \
        [lindex [verilog::groups $library cell] 0] pin] 0] timing] 0] cell_rise] 0]
    lmap {x y} {0.2 0.02 0.1 0.03 0.3 0.01} {format %.6f [verilog::lookup $table $x $y t]}
} -result {2.750000 2.000000 3.000000}

tcltest::test verilog-lookup-outside {a lookup past the index is refused} -body {
    set table {cell_rise d {{index_1 {{0.1, 0.3}}} {index_2 {{0.01, 0.03}}} {values {{1, 2} {3, 4}}}} {}}
    verilog::lookup $table 0.31 0.02 t
} -returnCodes error -result {verilog: t slew 0.31 lies outside the index 0.1 to 0.3}

tcltest::test verilog-lookup-short {a table with too few values fails} -body {
    set table {cell_rise d {{index_1 {{0.1, 0.3}}} {index_2 {{0.01, 0.03}}} {values {{1, 2} {3}}}} {}}
    verilog::lookup $table 0.2 0.02 t
} -returnCodes error -result {verilog: t has 3 values for a 2 x 2 index}

tcltest::test verilog-liberty-garbled {a Liberty file with an unclosed group fails} -body {
    verilog::read_liberty [verilog_test::write open.lib "library (t) \{\n cell (c) \{\n area : 1;\n"]
} -returnCodes error -result {verilog: Liberty ends inside a group}

tcltest::test verilog-liberty-missing-semicolon {an attribute without its semicolon fails} -body {
    verilog::read_liberty [verilog_test::write semicolon.lib "library (t) \{\n area : 1\n cell (c) \{ \}\n\}\n"]
} -returnCodes error -result {verilog: Liberty: attribute area has no closing ';'}

tcltest::test verilog-liberty-missing {a missing Liberty file fails} -body {
    verilog::read_liberty [file join $verilog_test::scratch none.lib]
} -returnCodes error -match glob -result {verilog: no Liberty file */none.lib}

tcltest::test verilog-write-no-cell {a library without cells writes no model} -body {
    verilog::write [verilog_test::write empty.lib "library (t) \{\n time_unit : \"1ns\";\n\}\n"] \
        [file join $verilog_test::scratch empty.v]
} -returnCodes error -match glob -result {verilog: */empty.lib holds no cell}

tcltest::test verilog-write-time-unit {a library in ps is refused} -body {
    verilog::write [verilog_test::write ps.lib "library (t) \{\n time_unit : \"1ps\";\n\}\n"] \
        [file join $verilog_test::scratch ps.v]
} -returnCodes error -match glob -result {verilog: */ps.lib gives time in 1ps, not 1ns}
