# Characteriser: grid, arcs, decks, measurements and the Liberty writer

source [file join [pwd] char char.tcl]
source [file join [pwd] char liberty.tcl]
source [file join [pwd] char verilog.tcl]

namespace eval char_test {
    variable cases [file join [pwd] tests cases char]
    variable scratch [file join [pwd] build tests char]
    variable corner {name test process tt vdd 1.8 temp 25}
    variable ideal {inputs A output Y function "!A" footprint test}
    variable runs
}

proc char_test::say {message} {
    puts [tcltest::outputChannel] "char test: $message"
    flush [tcltest::outputChannel]
}

proc char_test::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Run one ideal cell's deck through the characteriser and return its tables
proc char_test::characterise {name {cell ""}} {
    variable cases
    variable scratch
    variable corner
    variable ideal
    variable runs
    if {$cell eq ""} {
        set cell $ideal
    }
    set key [list $name $cell]
    if {[info exists runs($key)]} {
        return $runs($key)
    }
    lassign [char::deck $name $cell $corner [file join $cases $name.spice] \
        [file join $cases models.lib] "rshunt=1e15 reltol=1e-5"] text trials keys
    set folder [file join $scratch $name-[array size runs]]
    file mkdir $folder
    set deck [file join $folder deck.spice]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    say "running the deck of $name"
    set output [dict get [char::simulate [list $name,test $deck [file join $folder ngspice.log]] 1 \
        [dict create $name,test [dict create trials $trials]]] $name,test]
    set values [char::results $output $keys $trials $name test]
    set runs($key) [char::tables $name $cell test $values $trials 1.8]
    return $runs($key)
}

# Grid limits

tcltest::test char-grid-library {the library's grid passes} -body {
    char::check_grid $char::slews $char::loads
} -result {}

tcltest::test char-grid-slew-past-top {a slew just past 1.5 ns is refused} -body {
    char::check_grid [lreplace $char::slews end end 1.5001] $char::loads
} -returnCodes error -result {char: slew index point 1.5001 lies outside 0.01 to 1.5}

tcltest::test char-grid-slew-below {a slew just under 0.01 ns is refused} -body {
    char::check_grid [lreplace $char::slews 0 0 0.0099] $char::loads
} -returnCodes error -result {char: slew index point 0.0099 lies outside 0.01 to 1.5}

tcltest::test char-grid-load-past-top {a load just past 0.18 pF is refused} -body {
    char::check_grid $char::slews [lreplace $char::loads end end 0.1801]
} -returnCodes error -result {char: load index point 0.1801 lies outside 0.0005 to 0.18}

tcltest::test char-grid-load-short {a load index that stops short of 0.18 pF is refused} -body {
    char::check_grid $char::slews [lreplace $char::loads end end 0.17]
} -returnCodes error -result {char: the load index must run from 0.0005 to 0.18, not 0.0005 to 0.17}

tcltest::test char-grid-few {six slews are too few} -body {
    char::check_grid {0.01 0.05 0.1 0.3 0.7 1.5} $char::loads
} -returnCodes error -result {char: the slew index has 6 points, fewer than 7}

tcltest::test char-grid-order {a load index out of order is refused} -body {
    char::check_grid $char::slews {0.0005 0.00356 0.00133 0.00949 0.0253 0.0675 0.18}
} -returnCodes error -result {char: load index point 0.00133 does not rise from 0.00356}

tcltest::test char-grid-garbled {a garbled index point fails} -body {
    char::check_grid [lreplace $char::slews 2 2 0.05x] $char::loads
} -returnCodes error -result {char: slew index point is not a number: '0.05x'}

tcltest::test char-probe-past {a probe grid point just past 0.18 pF is refused} -body {
    char::use_probe_grid {0.1 0.2} {0.01 0.1801}
} -returnCodes error -result {char: probe load point 0.1801 lies outside 0.0005 to 0.18}

tcltest::test char-probe-order {a probe grid out of order is refused} -body {
    char::use_probe_grid {0.2 0.1} {0.01}
} -returnCodes error -result {char: probe slew point 0.1 does not rise from 0.2}

# Arcs from functions

tcltest::test char-arcs-nand4 {every nand4 input is negative unate with the others high} -body {
    char::arcs {A B C D} "!(A&B&C&D)"
} -result {{A negative_unate {{B 1 C 1 D 1}}} {B negative_unate {{A 1 C 1 D 1}}} {C negative_unate {{A 1 B 1 D 1}}} {D negative_unate {{A 1 B 1 C 1}}}}

tcltest::test char-arcs-sides {an and-or input has every side state that lets it through} -body {
    char::arcs {A B C} "A&B | C"
} -result {{A positive_unate {{B 1 C 0}}} {B positive_unate {{A 1 C 0}}} {C positive_unate {{A 0 B 0} {A 0 B 1} {A 1 B 0}}}}

tcltest::test char-arcs-not-unate {an xor input is refused} -body {
    char::arcs {A B} "A^B"
} -returnCodes error -result {char: A is not unate in 'A^B'}

tcltest::test char-arcs-unknown-pin {a function naming another pin is refused} -body {
    char::arcs {A} "A&B"
} -returnCodes error -result {char: function 'A&B' names a pin outside A}

# Slowest side state

tcltest::test char-slowest-first {the slower state wins when it comes first} -body {
    char::slowest {{0.30 0.1 1e-15} {0.20 0.2 2e-15}}
} -result {0.30 0.1 1e-15}

tcltest::test char-slowest-second {the slower state wins when it comes second} -body {
    char::slowest {{0.20 0.2 2e-15} {0.30 0.1 1e-15}}
} -result {0.30 0.1 1e-15}

tcltest::test char-slowest-none {no state at all fails} -body {
    char::slowest {}
} -returnCodes error -result {char: no side state to choose from}

# Least low time

namespace eval char_test {
    # {width delay lowest}: the next rise after 20 ns low is 2.0 ns
    variable pulses {
        {1.0 2.000 0.001} {0.3 1.990 0.001} {0.2 1.950 0.002}
        {0.15 1.850 0.01} {0.1 "" 1.2}
    }
}

tcltest::test char-least-low {the time lies between the last pulse followed and the first missed} -body {
    lassign [char::least_low $char_test::pulses 2.0 1.8 test] time miss
    list [format %.4f $time] $miss
} -result {0.1750 0.15}

tcltest::test char-least-low-order {pulses in rising order give the same time} -body {
    lassign [char::least_low [lreverse $char_test::pulses] 2.0 1.8 test] time miss
    list [format %.4f $time] $miss
} -result {0.1750 0.15}

tcltest::test char-least-low-interpolate {the time is read where the change crosses 5%} -body {
    set pulses {{1.0 2.0 0} {0.3 1.98 0} {0.2 1.86 0}}
    lassign [char::least_low $pulses 2.0 1.8 test] time miss
    format %.4f $time
} -result 0.2333

tcltest::test char-least-low-just-inside {a change of 4.99% is followed} -body {
    set pulses {{1.0 2.0 0} {0.3 1.9002 0} {0.2 "" 1.8}}
    lrange [char::least_low $pulses 2.0 1.8 test] 0 1
} -result {0.3 0.2}

tcltest::test char-least-low-just-past {a change of 5.01% is not followed} -body {
    set pulses {{1.0 2.0 0} {0.3 1.8998 0} {0.2 "" 1.8}}
    lassign [char::least_low $pulses 2.0 1.8 test] time miss
    list [expr {$time > 0.3 && $time < 1.0}] $miss
} -result {1 0.3}

tcltest::test char-least-low-shallow {a pulse whose output stops short of the floor is not followed} -body {
    set pulses {{1.0 2.0 0} {0.3 2.0 0.19} {0.2 2.0 0}}
    lrange [char::least_low $pulses 2.0 1.8 test] 0 1
} -result {1.0 0.3}

tcltest::test char-least-low-widest {a sweep whose widest pulse misses fails} -body {
    char::least_low {{1.0 1.5 0} {0.5 1.5 0}} 2.0 1.8 test
} -returnCodes error -match glob -result {char: test: even the widest low pulse, 1.0 ns,*}

tcltest::test char-least-low-below {a sweep that the cell follows throughout fails} -body {
    char::least_low {{1.0 2.0 0} {0.5 2.0 0}} 2.0 1.8 test
} -returnCodes error -result {char: test: every low pulse down to 0.5 ns is followed, so the least low time lies below the sweep}

tcltest::test char-least-low-ramp {a sweep cut short by its ramp and followed throughout gives its narrowest pulse} -body {
    lrange [char::least_low {{0.5 2.0 0} {1.0 2.0 0}} 2.0 1.8 test 1] 0 1
} -result {0.5 {}}

# Reading ngspice's output

namespace eval char_test {
    variable trials {t0 {kind arc pin A sense negative_unate side {} i 2 j 6}
        leak_0 {kind leak state {A 0}}}
    variable keys {t0_d1 leak_0}
}

tcltest::test char-results {values are read by key} -body {
    char::results "x\nRESULT t0_d1 1e-10\nRESULT leak_0 2e-12\n" $char_test::keys $char_test::trials cell tt
} -result {t0_d1 1e-10 leak_0 2e-12}

tcltest::test char-results-no-edge {a measurement with no edge names the cell, arc and point} -body {
    char::results "RESULT t0_d1 \nRESULT leak_0 2e-12\n" $char_test::keys $char_test::trials cell tt
} -returnCodes error -result {char: cell at tt, arc A to the output at slew 0.0531 ns and load 0.0675 pF: measurement d1 found no edge or value}

tcltest::test char-results-empty {an empty output fails} -body {
    char::results "" $char_test::keys $char_test::trials cell tt
} -returnCodes error -result {char: cell at tt, arc A to the output at slew 0.0531 ns and load 0.0675 pF: ngspice printed no value for t0_d1}

tcltest::test char-results-garbled {a garbled value fails} -body {
    char::results "RESULT t0_d1 1e-1O\nRESULT leak_0 2e-12\n" $char_test::keys $char_test::trials cell tt
} -returnCodes error -result {char: cell at tt, result t0_d1 is not a number: '1e-1O'}

tcltest::test char-results-extra-word {a result line with more words fails} -body {
    char::results "RESULT t0_d1 1e-10 ps\nRESULT leak_0 2e-12\n" $char_test::keys $char_test::trials cell tt
} -returnCodes error -result {char: cell at tt: garbled result line 'RESULT t0_d1 1e-10 ps'}

tcltest::test char-results-twice {a key printed twice fails} -body {
    char::results "RESULT t0_d1 1e-10\nRESULT t0_d1 1e-10\nRESULT leak_0 2e-12\n" $char_test::keys $char_test::trials cell tt
} -returnCodes error -result {char: cell at tt: result t0_d1 is printed twice}

tcltest::test char-results-leak-missing {a missing leakage names its state} -body {
    char::results "RESULT t0_d1 1e-10\n" $char_test::keys $char_test::trials cell tt
} -returnCodes error -result {char: cell at tt, leakage at !A: ngspice printed no value for leak_0}

tcltest::test char-leakage-negative {a state that gives power back fails} -body {
    char::leakage {leak_0 -1e-12} {leak_0 {kind leak state {A 0}}} cell tt
} -returnCodes error -result {char: cell at tt, leakage at !A: the supply takes -1e-12 W back, which no leaking cell does}

# Ideal cells through ngspice

tcltest::test char-ideal-delay {delays and slews are the switch's R C ln 2 and R C ln 4} -body {
    set tables [char_test::characterise ideal_inv]
    set arc [dict get $tables arcs A]

    # Fall through 10 kOhm and rise through 20 kOhm into 5 fF plus 9.49 fF
    set c [expr {5e-15 + 9.49e-15}]
    set fall [expr {1e4 * $c * log(2) * 1e9}]
    set rise [expr {2e4 * $c * log(2) * 1e9}]
    set slew [expr {2e4 * $c * log(4) * 1e9}]
    lassign [lindex [dict get $arc fall] 0 3] table_fall
    lassign [lindex [dict get $arc rise] 0 3] table_rise table_slew
    char_test::say [format "fall %.4f against %.4f ns, rise %.4f against %.4f ns, rise slew %.4f against %.4f ns" \
        $table_fall $fall $table_rise $rise $table_slew $slew]
    list [dict get $arc sense] [expr {abs($table_fall / $fall - 1) < 0.02}] \
        [expr {abs($table_rise / $rise - 1) < 0.02}] [expr {abs($table_slew / $slew - 1) < 0.02}]
} -result {negative_unate 1 1 1}

tcltest::test char-ideal-energy {energy is the internal 5 fF's C VDD^2 on a rise, and none on a fall} -body {
    set arc [dict get [char_test::characterise ideal_inv] arcs A]
    set want [expr {5e-15 * 1.8 * 1.8}]
    lassign [lindex [dict get $arc rise] 0 3] - - rise
    lassign [lindex [dict get $arc fall] 0 3] - - fall
    char_test::say [format "rise %.3f against %.3f fJ, fall %.3f fJ" [expr {$rise * 1e15}] \
        [expr {$want * 1e15}] [expr {$fall * 1e15}]]
    list [expr {abs($rise / $want - 1) < 0.02}] [expr {abs($fall) < 0.02 * $want}]
} -result {1 1}

tcltest::test char-ideal-leakage {leakage is the 1 GOhm's VDD^2/R in both states} -body {
    set leakage [dict get [char_test::characterise ideal_inv] leakage]
    lmap {state power} $leakage {expr {abs($power / (1.8 * 1.8 / 1e9) - 1) < 0.001}}
} -result {1 1}

tcltest::test char-ideal-capacitance {pin capacitance is the 2 fF on A, both ways} -body {
    lassign [dict get [char_test::characterise ideal_inv] capacitance A] rise fall
    list [expr {abs($rise / 2e-15 - 1) < 0.01}] [expr {abs($fall / 2e-15 - 1) < 0.01}]
} -result {1 1}

tcltest::test char-ideal-positive-start-high {a cell that starts high measures its fall first and its rise second} -body {
    set cell [dict create inputs A output Y function "!A" footprint test start 1 hold_ns 20 tail_ns 5]
    set arc [dict get [char_test::characterise ideal_inv $cell] arcs A]
    set c [expr {5e-15 + 9.49e-15}]
    lassign [lindex [dict get $arc rise] 0 3] rise
    lassign [lindex [dict get $arc fall] 0 3] fall
    list [expr {abs($rise / (2e4 * $c * log(2) * 1e9) - 1) < 0.02}] \
        [expr {abs($fall / (1e4 * $c * log(2) * 1e9) - 1) < 0.02}]
} -result {1 1}

tcltest::test char-one-thread {every run folder starts ngspice with one thread} -body {
    char_test::characterise ideal_inv
    set folder [lindex [glob -directory $char_test::scratch ideal_inv-*] 0]
    regexp -line {^set num_threads=1$} [char_test::read_text [file join $folder .spiceinit]]
} -result 1

tcltest::test char-stuck-no-edge {a cell whose output never moves fails with its cell, arc and point} -body {
    char_test::characterise stuck_inv
} -returnCodes error -result {char: stuck_inv at test, arc A to the output at slew 0.01 ns and load 0.0005 pF: measurement d1 found no edge or value}

tcltest::test char-failed-simulation {a simulation that fails names its cell, arc and point} -body {
    char_test::characterise unstable_inv
} -returnCodes error -match glob -result {char: unstable_inv at test, arc A to the output at slew 0.01 ns and load 0.0005 pF: the simulation failed*}

tcltest::test char-deck-missing-port {a netlist without the output port fails} -body {
    char::deck ideal_inv {inputs A output Z function "!A"} $char_test::corner \
        [file join $char_test::cases ideal_inv.spice] models.lib ""
} -returnCodes error -match glob -result {char: */ideal_inv.spice gives ideal_inv no port Z}

tcltest::test char-deck-missing-netlist {a missing netlist fails} -body {
    char::deck nothing $char_test::ideal $char_test::corner [file join $char_test::cases nothing.spice] models.lib ""
} -returnCodes error -match glob -result {char: netlist of nothing */nothing.spice does not exist}

tcltest::test char-deck-no-forced-step {every transient leaves its time step to ngspice} -body {
    lassign [char::deck ideal_inv $char_test::ideal $char_test::corner \
        [file join $char_test::cases ideal_inv.spice] models.lib ""] text
    set forced 0
    foreach line [regexp -all -inline -line {^tran .*$} $text] {
        if {[llength $line] != 3} {
            incr forced
        }
    }
    list [expr {[regexp -all -line {^tran } $text] == [llength $char::slews] * [llength $char::loads]}] $forced
} -result {1 0}

# Liberty text

tcltest::test char-liberty-ideal {the ideal cell's Liberty reads back with its tables} -body {
    set tables [char_test::characterise ideal_inv]
    set text [char::liberty test {vdd 1.8 temp 25} [dict create ideal_inv \
        [list [dict create inputs A output Y function "!A" footprint test] 1.0 $tables]] "test"]
    set path [file join $char_test::scratch ideal.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set library [verilog::read_liberty $path]
    set cell [lindex [verilog::groups $library cell] 0]
    set pin [lindex [verilog::groups $cell pin] 1]
    set timing [lindex [verilog::groups $pin timing] 0]
    set rise [lindex [verilog::groups $timing cell_rise] 0]
    set table [lindex [lindex [dict get $tables arcs A rise] 0 3] 0]

    # Check the file's units against the ideal cell: ns, pJ, pF and pW
    set power [lindex [verilog::groups [lindex [verilog::groups $pin internal_power] 0] rise_power] 0]
    set energy [verilog::lookup $power 0.01 0.00949 test]
    set input [lindex [verilog::groups $cell pin] 0]
    set capacitance [verilog::attribute $input capacitance]
    set leakage [verilog::attribute $cell cell_leakage_power]
    char_test::say "Liberty: rise [verilog::lookup $rise 0.01 0.00949 test] ns, rise energy $energy pJ,\
        A $capacitance pF, leakage $leakage pW"
    list [verilog::attribute $pin function] [verilog::attribute $timing timing_sense] \
        [expr {abs([verilog::lookup $rise 0.01 0.00949 test] - $table) < 1e-6}] \
        [expr {abs([verilog::lookup $rise 0.01 0.00949 test] / (2e4 * 14.49e-15 * log(2) * 1e9) - 1) < 0.02}] \
        [expr {abs($energy / (5e-15 * 1.8 * 1.8 * 1e12) - 1) < 0.02}] \
        [expr {abs($capacitance / 0.002 - 1) < 0.01}] [expr {abs($leakage / 3240.0 - 1) < 0.001}]
} -result {!A negative_unate 1 1 1 1 1}

tcltest::test char-liberty-identical {the same tables give the same file} -body {
    set tables [char_test::characterise ideal_inv]
    set cells [dict create ideal_inv [list $char_test::ideal 1.0 $tables]]
    string equal [char::liberty test {vdd 1.8 temp 25} $cells x] [char::liberty test {vdd 1.8 temp 25} $cells x]
} -result 1

# Template names give the grid

# Return name -> {slews loads} of every table template in a Liberty text
proc char_test::templates {text} {
    set found {}
    foreach {all name index_1 index_2} [regexp -all -inline \
            {(?:lu_table_template|power_lut_template) \("([^"]+)"\) \{[^\}]*?index_1 \("([^"]*)"\);[^\}]*?index_2 \("([^"]*)"\);} $text] {
        dict set found $name [list [llength [split $index_1 ,]] [llength [split $index_2 ,]]]
    }
    return $found
}

tcltest::test char-template-library {the library's templates are named for 10 slews by 8 loads} -body {
    list [char::template delay] [char::template energy]
} -result {at12t_delay_10x8 at12t_energy_10x8}

tcltest::test char-template-probe {a probe grid renames the templates in the file's header and tables} -body {
    set saved [list $char::slews $char::loads $char::probe]
    set tables [char_test::characterise ideal_inv]
    try {
        set char::slews {0.01 0.1225 1.5}
        set char::loads {0.0005 0.18}
        set text [char::liberty test {vdd 1.8 temp 25} [dict create ideal_inv [list $char_test::ideal 1.0 $tables]] x]
    } finally {
        lassign $saved char::slews char::loads char::probe
    }
    list [char_test::templates $text] [regexp -all {cell_rise \("at12t_delay_3x2"\)} $text]
} -result {{at12t_delay_3x2 {3 2} at12t_energy_3x2 {3 2}} 1}

tcltest::test char-template-committed {every committed Liberty file names its templates for their grids} -body {
    set wrong {}
    foreach path [lsort [glob lib/*.lib]] {
        set templates [char_test::templates [char_test::read_text $path]]
        if {[dict size $templates] != 2} {
            lappend wrong "$path has [dict size $templates] templates"
        }
        dict for {name grid} $templates {
            if {![string match *_[join $grid x] $name]} {
                lappend wrong "$path: $name holds [join $grid { by }]"
            }
        }
    }
    set wrong
} -result {}

# A cell of no logic leaks only through rshunt on VPWR, VDD^2 / 1e15 ohm
tcltest::test char-fill-leakage {fill_1 and fill_2 leak VDD^2 over the 1e15 ohm shunt at every corner of the committed Liberty} -body {
    set result {}
    foreach {corner vdd} {tt_025C_1v80 1.8 ss_100C_1v60 1.6 ff_n40C_1v95 1.95} {
        set library [verilog::read_liberty [file join lib at12t_$corner.lib]]
        foreach cell [verilog::groups $library cell] {
            if {[string match {*at12t_fill_*} [lindex $cell 1]]} {
                set leakage [verilog::attribute $cell cell_leakage_power]
                lappend result [expr {abs($leakage / ($vdd * $vdd / 1e15 * 1e12) - 1) < 0.01}]
            }
        }
    }
    set result
} -result {1 1 1 1 1 1}
