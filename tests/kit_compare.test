# Kit comparison bench tests

source [file join [pwd] benches kit_compare.tcl]

namespace eval kit_compare_test {
    variable cases [file join [pwd] tests cases kit_compare]
    variable scratch [file join [pwd] build tests kit_compare]
    variable corners {tt 1.8 ss 1.6}
    variable decks
    variable outputs
    variable load 10e-15
}

proc kit_compare_test::cell {name inputs output sense arcs} {
    variable cases
    return [dict create name $name netlist [file join $cases $name.spice] \
        inputs $inputs output $output sense $sense arcs $arcs side 1]
}

proc kit_compare_test::cells {} {
    return [list \
        [cell ideal_inv A Y invert A] \
        [cell ideal_buf A X follow A] \
        [cell ideal_nand4 {A B C D} Y invert {A D}] \
        [cell ideal_stack A Y invert A] \
        [dict merge [cell ideal_wired A Y invert A] [dict create \
            dc_name ideal_wired_dc dc_netlist [file join $kit_compare_test::cases ideal_wired_dc.spice]]]]
}

# Run the ideal cells once at both supplies, as the bench runs its corners
proc kit_compare_test::ideal_run {} {
    variable scratch
    variable corners
    variable decks
    variable outputs
    if {[info exists outputs]} {
        return
    }
    set jobs {}
    foreach {corner vdd} $corners {
        set folder [file join $scratch $corner]
        file delete -force $folder
        file mkdir $folder
        set deck [kit_compare::deck [dict create name $corner lib "" section "" vdd $vdd temp 25] [cells]]
        set path [file join $folder compare.spice]
        set channel [open $path w]
        puts -nonewline $channel [dict get $deck text]
        close $channel
        dict set decks $corner $deck
        lappend jobs $corner $path [file join $folder ngspice.log]
    }
    set outputs [kit_compare::run_decks $jobs]
}

proc kit_compare_test::figures {corner} {
    variable decks
    variable outputs
    variable corners
    ideal_run
    set deck [dict get $decks $corner]
    set values [kit_compare::parse [dict get $outputs $corner] [dict get $deck keys]]
    return [kit_compare::corner_figures $values [dict get $deck instances] [dict get $corners $corner]]
}

proc kit_compare_test::values {corner} {
    variable decks
    variable outputs
    ideal_run
    return [kit_compare::parse [dict get $outputs $corner] [dict get $decks $corner keys]]
}

proc kit_compare_test::instance {corner cell arc} {
    variable decks
    ideal_run
    foreach instance [dict get $decks $corner instances] {
        if {[dict get $instance cell] eq $cell && [dict get $instance arc] eq $arc} {
            return $instance
        }
    }
    error "no instance of $cell through $arc"
}

# Return "ok" when value lies within share of expected, else both numbers
proc kit_compare_test::near {value expected share} {
    if {abs($value - $expected) <= $share * abs($expected)} {
        return ok
    }
    return [format "%.6g, expected %.6g" $value $expected]
}

# Check one figure of every listed case at both supplies
proc kit_compare_test::check {cell arc key share expected} {
    variable corners
    set report {}
    foreach {corner vdd} $corners {
        set figures [figures $corner]
        set value [dict get $figures $cell arcs $arc $key]
        set want [apply [list vdd [list expr $expected]] $vdd]
        lappend report $corner [near $value $want $share]
    }
    return $report
}

proc kit_compare_test::leak_conductance {cell values} {
    switch -- $cell {
        ideal_inv {
            return [expr {1 / 100e6 + [dict get $values A] / 50e6}]
        }
        ideal_buf {
            return [expr {1 / 200e6 + [dict get $values A] / 100e6}]
        }
        ideal_nand4 {
            return [expr {1 / 80e6 + [dict get $values A] / 10e6 + [dict get $values B] / 20e6
                + [dict get $values C] / 40e6 + [dict get $values D] / 80e6}]
        }
    }
    error "no leak formula for $cell"
}

# Replace a result line of the ideal run's output
proc kit_compare_test::edited {corner key line} {
    variable outputs
    ideal_run
    set text [dict get $outputs $corner]
    if {![regsub -line "^kc $key .*\$" $text [string map {& \\& \\ \\\\} $line] text]} {
        error "no result line $key"
    }
    return $text
}

# Netlists and views

tcltest::test compare-ports-own-order {our port order is read from the .subckt line} -body {
    kit_compare::subckt_ports $kit_compare_test::cases/ideal_inv.spice ideal_inv
} -result {A Y VPWR VGND VPB VNB}

tcltest::test compare-ports-kit-order {the kit's alphabetical port order is read as it stands} -body {
    kit_compare::subckt_ports $kit_compare_test::cases/ideal_nand4.spice ideal_nand4
} -result {A B C D VGND VNB VPB VPWR Y}

tcltest::test compare-ports-continued {ports on continuation lines are joined} -body {
    kit_compare::subckt_ports $kit_compare_test::cases/continued.spice continued_inv
} -result {A Y VPWR VGND VPB VNB}

tcltest::test compare-netlist-missing {a missing netlist fails with its path} -body {
    kit_compare::subckt_ports $kit_compare_test::cases/nokit_inv_1.spice nokit_inv_1
} -returnCodes error -match glob -result "*netlist of nokit_inv_1 */nokit_inv_1.spice does not exist"

tcltest::test compare-netlist-other-cell {a netlist without the named cell fails} -body {
    kit_compare::subckt_ports $kit_compare_test::cases/ideal_inv.spice ideal_buf
} -returnCodes error -match glob -result "*ideal_inv.spice holds no .subckt ideal_buf"

tcltest::test compare-deck-missing-netlist {a deck is not written when a netlist is missing} -body {
    kit_compare::deck {name tt lib "" section "" vdd 1.8 temp 25} \
        [list [kit_compare_test::cell nokit_inv_1 A Y invert A]]
} -returnCodes error -match glob -result "*nokit_inv_1.spice does not exist"

tcltest::test compare-lef-size {the SIZE of exactly the named macro is read} -body {
    list [kit_compare::lef_size $kit_compare_test::cases/ideal.lef ideal_inv] \
        [kit_compare::lef_size $kit_compare_test::cases/ideal.lef ideal_inv_wide]
} -result {{1.38 4.08} {2.76 4.08}}

tcltest::test compare-lef-kit {the kit's nand4_1 is read from the PDK's LEF} -body {
    kit_compare::lef_size $env(PDK_ROOT)/$env(PDK)/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef \
        sky130_fd_sc_hd__nand4_1
} -result {2.3 2.72}

tcltest::test compare-lef-missing-macro {a LEF without the macro fails} -body {
    kit_compare::lef_size $kit_compare_test::cases/ideal.lef nokit_inv_1
} -returnCodes error -match glob -result "*ideal.lef has no MACRO nokit_inv_1"

tcltest::test compare-lef-no-size {a macro without SIZE fails} -body {
    kit_compare::lef_size $kit_compare_test::cases/ideal.lef ideal_unsized
} -returnCodes error -match glob -result "*MACRO ideal_unsized in *ideal.lef has no SIZE"

tcltest::test compare-lef-stale {a committed LEF that differs from the one just built fails} -setup {
    set built [file join $kit_compare_test::scratch built.lef]
    file mkdir $kit_compare_test::scratch
    set channel [open $built w]
    puts $channel "MACRO ideal_inv\n  SIZE 2.760 BY 4.080 ;\nEND ideal_inv"
    close $channel
} -body {
    kit_compare::checked_size $kit_compare_test::cases/ideal.lef $built ideal_inv
} -returnCodes error -match glob -result "*ideal.lef gives ideal_inv 1.38 x 4.08 um but *built.lef gives 2.76 x 4.08 um, so run make views first"

tcltest::test compare-lef-fresh {a committed LEF that matches the build, or has none beside it, is taken} -body {
    list [kit_compare::checked_size $kit_compare_test::cases/ideal.lef $kit_compare_test::cases/ideal.lef ideal_inv] \
        [kit_compare::checked_size $kit_compare_test::cases/ideal.lef $kit_compare_test::scratch/nokit.lef ideal_inv]
} -result {{1.38 4.08} {1.38 4.08}}

tcltest::test compare-liberty-state {the leakage of exactly the named cell and state is read, in W} -body {
    set path $kit_compare_test::cases/ideal.lib
    lmap {cell when} {ideal_inv A ideal_inv !A ideal_nand2 !A&B} {
        format %.6g [kit_compare::liberty_leakage $path $cell $when]
    }
} -result {2.5e-12 1.5e-12 7e-12}

tcltest::test compare-liberty-kit {the kit's inv_1 with A high is read from the PDK's ss Liberty} -body {
    format %.6g [kit_compare::liberty_leakage \
        $env(PDK_ROOT)/$env(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
        sky130_fd_sc_hd__inv_1 A]
} -result 7.64473e-09

tcltest::test compare-liberty-missing-cell {a Liberty without the cell fails} -body {
    kit_compare::liberty_leakage $kit_compare_test::cases/ideal.lib nokit_inv_1 A
} -returnCodes error -match glob -result "*ideal.lib has no cell nokit_inv_1"

tcltest::test compare-liberty-other-cell {a state given only by the next cell is not taken} -body {
    kit_compare::liberty_leakage $kit_compare_test::cases/ideal.lib ideal_inv !A&B
} -returnCodes error -match glob -result "*ideal.lib gives ideal_inv 0 leakage figures when \"!A&B\", not one"

tcltest::test compare-liberty-twice {a state given twice fails} -body {
    kit_compare::liberty_leakage $kit_compare_test::cases/ideal.lib ideal_inv_twice A
} -returnCodes error -match glob -result "*ideal.lib gives ideal_inv_twice 2 leakage figures when \"A\", not one"

tcltest::test compare-liberty-no-value {a state without a value fails} -body {
    kit_compare::liberty_leakage $kit_compare_test::cases/ideal.lib ideal_nand2 A&B
} -returnCodes error -match glob -result "*leakage of ideal_nand2 when \"A&B\" in *ideal.lib has no value"

tcltest::test compare-liberty-when {a state is written as Liberty's when string} -body {
    list [kit_compare::liberty_when A 1] [kit_compare::liberty_when A 0] [kit_compare::liberty_when {A B C D} 1]
} -result {A !A !A&!B&!C&D}

# Deck

tcltest::test compare-instance-by-name {ports are connected by name in the netlist's order} -body {
    kit_compare::instance_line xk1 ideal_nand4 {A B C D VGND VNB VPB VPWR Y} \
        {VPWR p VPB p VGND g VNB g A a B b C c D d Y y}
} -result {xk1 a b c d g g p p y ideal_nand4}

tcltest::test compare-instance-open-port {a port the bench does not drive fails} -body {
    kit_compare::instance_line xk1 ideal_inv {A Y VPWR VGND VPB VNB} {A a Y y VPWR p VGND g VPB p}
} -returnCodes error -result "kit_compare: port VNB of ideal_inv is not driven by the bench"

tcltest::test compare-instance-extra-port {a connection to a port the cell lacks fails} -body {
    kit_compare::instance_line xk1 ideal_inv {A Y VPWR VGND VPB VNB} \
        {A a Y y VPWR p VGND g VPB p VNB g B b}
} -returnCodes error -result "kit_compare: ideal_inv has no port B"

tcltest::test compare-deck-kit-order {the kit-order cell is wired by name in the deck} -body {
    kit_compare_test::ideal_run
    regexp -line -inline {^xk3 .*$} [dict get $kit_compare_test::decks tt text]
} -result {{xk3 k3_a k3_b k3_c k3_d k3_vgnd k3_vgnd k3_vpwr k3_vpwr k3_y ideal_nand4}}

tcltest::test compare-deck-settings {every deck holds one thread, the shunt and its own supplies} -body {
    kit_compare_test::ideal_run
    set text [dict get $kit_compare_test::decks ss text]
    list [regexp -line {^set num_threads=1$} $text] [regexp -line {^\.option rshunt=1e\+12$} $text] \
        [regexp -line {^vk4_vpwr k4_vpwr 0 1.6$} $text] [regexp -line {^\.lib } $text]
} -result {1 1 1 0}

tcltest::test compare-deck-leak-options {the shunt is lifted after the transient and before the first op} -body {
    kit_compare_test::ideal_run
    set lines [split [dict get $kit_compare_test::decks tt text] \n]
    set order [lmap line {"tran 1e-12 1.1e-08" "option rshunt=1e+30" "option gmin=1e-18" "option abstol=1e-18" op} {
        lsearch -exact $lines $line
    }]
    list [expr {-1 ni $order}] [expr {$order eq [lsort -integer $order]}]
} -result {1 1}

tcltest::test compare-deck-models {the corner's model section is loaded when given} -body {
    set deck [kit_compare::deck {name ss lib /models/sky130.lib.spice section ss vdd 1.6 temp 100} \
        [list [kit_compare_test::cell ideal_inv A Y invert A]]]
    regexp -all -line -inline {^\.(lib|temp) .*$} [dict get $deck text]
} -result {{.lib /models/sky130.lib.spice ss} lib {.temp 100} temp}

tcltest::test compare-deck-bad-arc {an arc through a pin that is not an input fails} -body {
    kit_compare::deck {name tt lib "" section "" vdd 1.8 temp 25} \
        [list [kit_compare_test::cell ideal_inv A Y invert B]]
} -returnCodes error -result "kit_compare: arc input B is not an input of ideal_inv"

tcltest::test compare-state-order {state bits run from the first input, most significant first} -body {
    list [kit_compare::state_values {A B C D} 8] [kit_compare::state_values {A B C D} 1]
} -result {{A 1 B 0 C 0 D 0} {A 0 B 0 C 0 D 1}}

# Figures against hand calculations

tcltest::test compare-delay-inverter {an inverter rises through 20k and falls through 10k, R C ln 2} -body {
    list {*}[kit_compare_test::check ideal_inv A rise_delay 0.02 {20e3 * 10e-15 * log(2)}] \
        {*}[kit_compare_test::check ideal_inv A fall_delay 0.02 {10e3 * 10e-15 * log(2)}]
} -result {tt ok ss ok tt ok ss ok}

tcltest::test compare-delay-buffer {a buffer rises through 15k and falls through 30k, so a swapped sense shows} -body {
    list {*}[kit_compare_test::check ideal_buf A rise_delay 0.02 {15e3 * 10e-15 * log(2)}] \
        {*}[kit_compare_test::check ideal_buf A fall_delay 0.02 {30e3 * 10e-15 * log(2)}]
} -result {tt ok ss ok tt ok ss ok}

tcltest::test compare-delay-nand4 {nand4 rises through one 20k and falls through four 2.5k, through A and D} -body {
    list {*}[kit_compare_test::check ideal_nand4 A rise_delay 0.02 {20e3 * 10e-15 * log(2)}] \
        {*}[kit_compare_test::check ideal_nand4 D fall_delay 0.02 {10e3 * 10e-15 * log(2)}]
} -result {tt ok ss ok tt ok ss ok}

tcltest::test compare-cap-rise {the rising-edge input charge over VDD is the input capacitor} -body {
    list {*}[kit_compare_test::check ideal_inv A cap_rise 0.01 {2e-15}] \
        {*}[kit_compare_test::check ideal_buf A cap_rise 0.01 {3e-15}]
} -result {tt ok ss ok tt ok ss ok}

tcltest::test compare-cap-pins {nand4 reads A's 2 fF through A and D's 4 fF through D} -body {
    list {*}[kit_compare_test::check ideal_nand4 A cap_rise 0.01 {2e-15}] \
        {*}[kit_compare_test::check ideal_nand4 D cap_rise 0.01 {4e-15}]
} -result {tt ok ss ok tt ok ss ok}

tcltest::test compare-cap-fall {the falling-edge figure is positive and equal to the capacitor} -body {
    kit_compare_test::check ideal_inv A cap_fall 0.01 {2e-15}
} -result {tt ok ss ok}

tcltest::test compare-energy-inverter {a cycle draws C VDD^2 plus the leak over 10 ns, A high for 5 ns} -body {
    kit_compare_test::check ideal_inv A energy 0.01 {
        10e-15 * $vdd ** 2 + $vdd ** 2 * (10e-9 / 100e6 + 5e-9 / 50e6)}
} -result {tt ok ss ok}

tcltest::test compare-energy-less-load {less load leaves the leak energy alone} -body {
    kit_compare_test::check ideal_inv A energy_less_load 0.05 {$vdd ** 2 * (10e-9 / 100e6 + 5e-9 / 50e6)}
} -result {tt ok ss ok}

tcltest::test compare-energy-nand4 {through D, A, B and C leak all cycle and D half of it} -body {
    kit_compare_test::check ideal_nand4 D energy 0.01 {
        10e-15 * $vdd ** 2 + $vdd ** 2 * (10e-9 * (1 / 80e6 + 1 / 10e6 + 1 / 20e6 + 1 / 40e6) + 5e-9 / 80e6)}
} -result {tt ok ss ok}

tcltest::test compare-leak-states {every state leaks VDD^2 over its resistors, for each cell and supply} -body {
    set report {}
    foreach {corner vdd} $kit_compare_test::corners {
        set figures [kit_compare_test::figures $corner]
        foreach {cell inputs} {ideal_inv A ideal_buf A ideal_nand4 {A B C D}} {
            for {set state 0} {$state < (1 << [llength $inputs])} {incr state} {
                set values [kit_compare::state_values $inputs $state]
                set want [expr {$vdd ** 2 * [kit_compare_test::leak_conductance $cell $values]}]
                set verdict [kit_compare_test::near [dict get $figures $cell leakage $state] $want 1e-4]
                if {$verdict ne "ok"} {
                    lappend report "$corner $cell $values: $verdict"
                }
            }
        }
    }
    set report
} -result {}

tcltest::test compare-leak-stack {a node held only by a 1T over 1T stack leaks exactly VDD^2 / 2T} -body {
    set report {}
    foreach {corner vdd} $kit_compare_test::corners {
        set figures [dict get [kit_compare_test::figures $corner] ideal_stack leakage]
        dict for {state power} $figures {
            lappend report $corner $state [kit_compare_test::near $power [expr {$vdd ** 2 / 2e12}] 1e-4]
        }
    }
    set report
} -result {tt 0 ok tt 1 ok ss 0 ok ss 1 ok}

tcltest::test compare-leak-wired {1.8 fA of a cell with 0.5 ohm supply wires is read to 1e-4 from its netlist without them} -body {
    set report {}
    foreach {corner vdd} $kit_compare_test::corners {
        set figures [dict get [kit_compare_test::figures $corner] ideal_wired leakage]
        dict for {state power} $figures {
            lappend report $corner $state [kit_compare_test::near $power [expr {$vdd ** 2 / 1e15}] 1e-4]
        }
    }
    set report
} -result {tt 0 ok tt 1 ok ss 0 ok ss 1 ok}

tcltest::test compare-deck-leak-own {a cell's leakage is read from an instance of its own} -body {
    kit_compare_test::ideal_run
    set text [dict get $kit_compare_test::decks ss text]
    list [regexp -line {^vk1d_vpwr k1d_vpwr 0 1.6$} $text] [regexp -line {^vk1d_a k1d_a 0 dc 0$} $text] \
        [regexp -line {^let k1_s0_supply = -i\(vk1d_vpwr\)$} $text] \
        [regexp -line {^let k1_s0_inputs = -\(i\(vk1d_a\)\)$} $text] \
        [regexp -line {^let k1_s0_ground = i\(vk1d_vgnd\)$} $text] \
        [regexp -line {^alter vk1d_a dc = 1.6$} $text]
} -result {1 1 1 1 1 1}

tcltest::test compare-deck-leak-dc {a cell with a netlist without wires takes its leakage from that netlist} -body {
    kit_compare_test::ideal_run
    set text [dict get $kit_compare_test::decks tt text]
    list [regexp -line {^\.include .*/ideal_wired_dc\.spice$} $text] \
        [regexp -line -inline {^xk6d .*$} $text] [regexp -line -inline {^xk6 .*$} $text]
} -result {1 {{xk6d k6d_a k6d_y k6d_vpwr k6d_vgnd k6d_vpwr k6d_vgnd ideal_wired_dc}} {{xk6 k6_a k6_y k6_vpwr k6_vgnd k6_vpwr k6_vgnd ideal_wired}}}

# Results that must not pass

tcltest::test compare-parse-clean {the ideal run prints every result exactly once} -body {
    expr {[dict size [kit_compare_test::values tt]] == [llength [dict get $kit_compare_test::decks tt keys]]}
} -result 1

tcltest::test compare-parse-missing {a measurement missing from ngspice's output fails} -body {
    set text [kit_compare_test::edited tt k2_out_fall ""]
    kit_compare::parse $text [dict get $kit_compare_test::decks tt keys]
} -returnCodes error -result "kit_compare: ngspice printed no value for k2_out_fall"

tcltest::test compare-parse-failed-measure {a measure that failed prints no value and fails} -body {
    set text [kit_compare_test::edited tt k1_out_rise "kc k1_out_rise "]
    kit_compare::parse $text [dict get $kit_compare_test::decks tt keys]
} -returnCodes error -result "kit_compare: garbled result line 'kc k1_out_rise '"

tcltest::test compare-parse-garbled {a garbled value fails rather than reading as zero} -body {
    set text [kit_compare_test::edited tt k1_q_rise "kc k1_q_rise -3.6E-1x5"]
    kit_compare::parse $text [dict get $kit_compare_test::decks tt keys]
} -returnCodes error -result "kit_compare: result k1_q_rise is not a number: '-3.6E-1x5'"

tcltest::test compare-parse-split {a result line broken by another message fails} -body {
    set text [kit_compare_test::edited tt k3_s7_ground "kc k3_s7_Note: vk3_a: dc value used for op"]
    kit_compare::parse $text [dict get $kit_compare_test::decks tt keys]
} -returnCodes error -match glob -result "kit_compare: garbled result line 'kc k3_s7_Note:*"

tcltest::test compare-parse-twice {a result printed twice fails} -body {
    set text [kit_compare_test::edited tt k1_end "kc k1_end 1.8\nkc k1_end 1.8"]
    kit_compare::parse $text [dict get $kit_compare_test::decks tt keys]
} -returnCodes error -result "kit_compare: result k1_end is printed twice"

tcltest::test compare-parse-nan {a value of nan fails} -body {
    kit_compare::parse "kc end nan\n" {end}
} -returnCodes error -result "kit_compare: result end is not a number: 'nan'"

tcltest::test compare-wrong-sense {a buffer taken as an inverter puts its edges outside their windows} -body {
    set instance [dict replace [kit_compare_test::instance tt ideal_buf A] sense invert]
    kit_compare::arc_figures [kit_compare_test::values tt] $instance 1.8
} -returnCodes error -match glob -result "*ideal_buf through A output is * V before the rising input edge, not within 10% of VPWR"

tcltest::test compare-wrong-edge {an output edge after the next input edge fails} -body {
    set values [dict replace [kit_compare_test::values tt] k1_out_fall 6.2e-9]
    kit_compare::arc_figures $values [kit_compare_test::instance tt ideal_inv A] 1.8
} -returnCodes error -match glob -result "*ideal_inv through A output fall crosses half VDD at 6.2 ns, outside the rise input edge's 1 to 6 ns"

tcltest::test compare-wrong-charge-sign {an input charge of the wrong sign fails} -body {
    set values [kit_compare_test::values tt]
    dict set values k1_q_rise [expr {-[dict get $values k1_q_rise]}]
    kit_compare::arc_figures $values [kit_compare_test::instance tt ideal_inv A] 1.8
} -returnCodes error -match glob -result "*ideal_inv through A input charge has the wrong sign*"

tcltest::test compare-energy-below-load {a cycle that draws less than the load's C VDD^2 fails} -body {
    set values [kit_compare_test::values tt]
    dict set values k1_q_supply [expr {[dict get $values k1_q_supply] / 2}]
    kit_compare::arc_figures $values [kit_compare_test::instance tt ideal_inv A] 1.8
} -returnCodes error -match glob -result "*ideal_inv through A draws * fJ from VPWR in a cycle, less than the load's 32.4 fJ"

tcltest::test compare-leak-negative {a supply current of the wrong sign fails} -body {
    set values [dict replace [kit_compare_test::values tt] k1_s1_supply -1e-9]
    kit_compare::leak_figures $values [kit_compare_test::instance tt ideal_inv A] 1.8
} -returnCodes error -match glob -result "*ideal_inv in state 1 draws -1e-09 A from VPWR, not a positive current"

tcltest::test compare-leak-over-drawn {a ground current above what the sources deliver fails} -body {
    set values [kit_compare_test::values tt]
    dict set values k1_s0_ground [expr {1.02 * [dict get $values k1_s0_ground]}]
    kit_compare::leak_figures $values [kit_compare_test::instance tt ideal_inv A] 1.8
} -returnCodes error -match glob -result "*ideal_inv in state 0 returns * A by its ground pins but draws * A"

tcltest::test compare-leak-lost {a ground current below what the sources deliver fails} -body {
    set values [kit_compare_test::values tt]
    dict set values k3_s9_ground [expr {0.98 * [dict get $values k3_s9_ground]}]
    kit_compare::leak_figures $values [kit_compare_test::instance tt ideal_nand4 A] 1.8
} -returnCodes error -match glob -result "*ideal_nand4 in state 9 returns * A by its ground pins but draws * A"

tcltest::test compare-leak-floor {a 4 fA state may miss its balance by a few tenths of a fA} -body {
    set values [kit_compare_test::values tt]
    dict set values k1_s0_supply 4e-15
    dict set values k1_s0_inputs 0
    dict set values k1_s0_ground 3.6e-15
    dict get [kit_compare::leak_figures $values [kit_compare_test::instance tt ideal_inv A] 1.8] 0
} -result 7.2e-15

tcltest::test compare-no-ngspice {a missing simulator fails} -setup {
    set saved $kit_compare::ngspice
    set kit_compare::ngspice [file join $kit_compare_test::scratch nokit_ngspice]
} -body {
    kit_compare::run_decks [list tt none none]
} -cleanup {
    set kit_compare::ngspice $saved
} -returnCodes error -match glob -result "*nokit_ngspice is not on the PATH"

tcltest::test compare-ngspice-exit {a run that exits with an error fails} -setup {
    set folder [file join $kit_compare_test::scratch exit]
    file mkdir $folder
    set channel [open $folder/compare.spice w]
    puts $channel "* exits 3\nr1 a 0 1k\nv1 a 0 1\n.control\nquit 3\n.endc\n.end"
    close $channel
} -body {
    kit_compare::run_decks [list tt $folder/compare.spice $folder/ngspice.log]
} -returnCodes error -match glob -result "*ngspice on */compare.spice stopped with exit 3, see */ngspice.log"

tcltest::test compare-ngspice-no-convergence {an operating point without a solution fails} -setup {
    set folder [file join $kit_compare_test::scratch singular]
    file mkdir $folder
    set channel [open $folder/compare.spice w]
    puts $channel "* shorted source\nv1 a 0 1\nl1 a 0 1n\n.control\nop\necho \"kc end 1\"\n.endc\n.end"
    close $channel
} -body {
    kit_compare::run_decks [list tt $folder/compare.spice $folder/ngspice.log]
} -returnCodes error -match glob -result "*ngspice on */compare.spice reports '*singular matrix*', see */ngspice.err"

# Picks and comparisons

tcltest::test compare-greatest-first {the greatest ratio is picked when it comes first} -body {
    dict get [kit_compare::extreme {{where a ours 3 kit 1} {where b ours 2 kit 1}} -greatest] where
} -result a

tcltest::test compare-greatest-last {the greatest ratio is picked when it comes last} -body {
    dict get [kit_compare::extreme {{where b ours 2 kit 1} {where a ours 3 kit 1}} -greatest] where
} -result a

tcltest::test compare-least-first {the least ratio is picked when it comes first} -body {
    dict get [kit_compare::extreme {{where a ours 1 kit 4} {where b ours 1 kit 2}} -least] where
} -result a

tcltest::test compare-least-last {the least ratio is picked when it comes last} -body {
    dict get [kit_compare::extreme {{where b ours 1 kit 2} {where a ours 1 kit 4}} -least] where
} -result a

tcltest::test compare-ratio-not-value {the pick goes by ratio, not by the larger figure} -body {
    dict get [kit_compare::extreme {{where a ours 10 kit 9} {where b ours 2 kit 1}} -greatest] where
} -result b

tcltest::test compare-standing {losses, gains and even figures are told apart and all counted} -body {
    set standing [kit_compare::standing {
        {kind leakage cell c where w1 ours 2 kit 1}
        {kind leakage cell c where w2 ours 1 kit 2}
        {kind leakage cell c where w3 ours 1.04 kit 1}
        {kind leakage cell c where w4 ours 9 kit 1}
    }]
    dict with standing leakage {
        list [lmap row $loses {dict get $row where}] [lmap row $ahead {dict get $row where}] $total
    }
} -result {{w1 w4} w2 4}

tcltest::test compare-standing-zero {a figure of zero cannot be compared and fails} -body {
    kit_compare::standing {{kind "rise delay" cell c where w ours 1 kit 0}}
} -returnCodes error -match glob -result "*rise delay of c (w) is not positive"

tcltest::test compare-sentence-widest {the loss sentence names the widest gap, in either order} -body {
    set rows {
        {kind "fall delay" cell a where "through A, tt" ours 2e-10 kit 1e-10}
        {kind "fall delay" cell b where "through D, ss" ours 3e-10 kit 1e-10}
    }
    list [kit_compare::kind_sentence "fall delay" [dict get [kit_compare::standing $rows] "fall delay"]] \
        [kit_compare::kind_sentence "fall delay" [dict get [kit_compare::standing [lreverse $rows]] "fall delay"]]
} -result [lrepeat 2 "Fall delay is greater in 2 of 2 comparisons (a, b). The widest gap is 3.00 times, 300 against 100 ps for b (through D, ss)."]

# Page

tcltest::test compare-table-row {a table row of the wrong length fails} -body {
    kit_compare::list_table T {a b} {{1 2} {3}}
} -returnCodes error -result "kit_compare: table 'T' has a row of 1 cells under 2 headings"

tcltest::test compare-page {the page says it is generated, names the run and counts every leakage state} -body {
    set ours [dict merge [kit_compare_test::cell ideal_inv A Y invert A] \
        {size {1.38 4.08} area 5.6304 models {}}]
    set kit [dict merge [kit_compare_test::cell ideal_stack A Y invert A] \
        {size {1.38 2.72} area 3.7536 models {}}]
    set results [dict create tt [kit_compare_test::figures tt] ss [kit_compare_test::figures ss]]
    set text [kit_compare::page [list [dict create ours $ours kit $kit]] $results \
        {command "tclsh benches/kit_compare.tcl" commit 0000000 dirty "" simulator ngspice-45
            models none netlists tests folders build/tests time "1 s"} \
        {corner ss cell ideal_stack inputs A state 1 file ideal.lib power 5e-9}]
    list [string match ".. Generated by benches/kit_compare.tcl*" $text] \
        [regexp -all -line {^\.\. list-table::} $text] \
        [regexp -line {^\* Rise delay is greater in 2 of 2 comparisons \(ideal_inv\)\.} $text] \
        [regexp -line {^\* Area is greater in 1 of 1 comparisons .* The at12t row is 4.08 um high and the kit's is 2.72 um\.$} $text] \
        [regexp -line {^\* Leakage is greater in 4 of 4 comparisons \(ideal_inv\)\.} $text] \
        [regexp -all -line {^     - [0-9.e-]+ to } $text] \
        [regexp {5000 pW in ideal.lib for ideal_stack with A = 1, 3906 times the 1.28 pW simulated here at ss} $text] \
        [regexp -line {^     - 0000000$} $text]
} -result {1 6 1 1 1 0 1 1}

tcltest::test compare-page-liberty-close {a Liberty figure near the simulated one fails the page's note} -body {
    set ours [dict merge [kit_compare_test::cell ideal_inv A Y invert A] {size {1.38 4.08} area 5.6304 models {}}]
    set kit [dict merge [kit_compare_test::cell ideal_stack A Y invert A] {size {1.38 2.72} area 3.7536 models {}}]
    kit_compare::page [list [dict create ours $ours kit $kit]] \
        [dict create tt [kit_compare_test::figures tt] ss [kit_compare_test::figures ss]] \
        {command "" commit 0000000 dirty "" simulator "" models "" netlists "" folders "" time ""} \
        {corner ss cell ideal_stack inputs A state 1 file ideal.lib power 2.56e-12}
} -returnCodes error -match glob -result "*ideal.lib gives ideal_stack only 2 times the simulated leakage*"

tcltest::test compare-uncommitted-page {the page alone leaves no uncommitted paths} -body {
    kit_compare::uncommitted "?? doc/kit_comparison.rst\0" doc/kit_comparison.rst
} -result {}

tcltest::test compare-uncommitted-paths {every other path is named, a rename by its new path} -body {
    kit_compare::uncommitted " M Makefile\0?? doc/kit_comparison.rst\0R  benches/new.tcl\0benches/old.tcl\0?? tests/cases/kit_compare/ideal.lib\0" \
        doc/kit_comparison.rst
} -result {Makefile benches/new.tcl tests/cases/kit_compare/ideal.lib}

tcltest::test compare-commit-note {the run's commit note never names the page, given either way} -body {
    lmap page [list doc/kit_comparison.rst [file join [pwd] doc kit_comparison.rst]] {
        lassign [kit_compare::git_commit $page] commit note
        list [regexp {^[0-9a-f]{7,}$} $commit] [string match *kit_comparison.rst* $note]
    }
} -result {{1 0} {1 0}}

tcltest::test compare-option-unknown {an unknown option fails with the usage} -body {
    kit_compare::main {--corner tt}
} -returnCodes error -match glob -result "kit_compare: unknown option '--corner'*usage:*"

# Configuration without wire resistance

proc kit_compare_test::config_copy {text} {
    variable scratch
    file mkdir $scratch
    set path [file join $scratch config.toml]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set out [kit_compare::dc_config $path [file join $scratch dc.toml]]
    return [kit_compare::read_text $out copy]
}

tcltest::test compare-dc-config {the copy says parasitics = "c" in place of "rc" and keeps every other line} -body {
    set text [kit_compare_test::config_copy "include = \"x.toml\"\n\[library\]\ncells = \[\"a\"\]\nparasitics = \"rc\"\n"]
    lrange [split $text \n] 2 end
} -result {{include = "x.toml"} {[library]} {cells = ["a"]} {parasitics = "c"} {}}

tcltest::test compare-dc-config-none {a configuration without a parasitics line fails} -body {
    kit_compare_test::config_copy "\[library\]\ncells = \[\"a\"\]\n"
} -returnCodes error -match glob -result "kit_compare: * needs one line parasitics = \"rc\"*"

tcltest::test compare-dc-config-c {a configuration that already extracts without resistance fails} -body {
    kit_compare_test::config_copy "\[library\]\nparasitics = \"c\"\n"
} -returnCodes error -match glob -result "kit_compare: * needs one line parasitics = \"rc\"*"

tcltest::test compare-dc-config-two {a configuration with two parasitics lines fails} -body {
    kit_compare_test::config_copy "\[library\]\nparasitics = \"rc\"\n\[\[cell\]\]\nparasitics = \"rc\"\n"
} -returnCodes error -match glob -result "kit_compare: * needs one line parasitics = \"rc\"*"

tcltest::test compare-dc-config-missing {a missing configuration fails} -body {
    kit_compare::dc_config [file join $kit_compare_test::scratch nokit.toml] [file join $kit_compare_test::scratch x.toml]
} -returnCodes error -match glob -result "kit_compare: configuration */nokit.toml does not exist"

# States named as leaking more than the factor

proc kit_compare_test::leak_row {cell ours kit} {
    return [dict create kind leakage cell $cell where "A = 1, tt" ours $ours kit $kit]
}

tcltest::test compare-over-factor {a state just past 2 times the kit's is named and one at 2 times is not} -body {
    set rows [list [kit_compare_test::leak_row a 2.001e-12 1e-12] [kit_compare_test::leak_row b 2e-12 1e-12] \
        [dict create kind area cell c where "" ours 9 kit 1]]
    lmap row [kit_compare::over_factor $rows leakage 2] {dict get $row cell}
} -result {a}

tcltest::test compare-over-factor-order {every state past the factor is named, in the order given} -body {
    set rows [list [kit_compare_test::leak_row b 5e-12 1e-12] [kit_compare_test::leak_row a 3e-12 1e-12]]
    list [lmap row [kit_compare::over_factor $rows leakage 2] {dict get $row cell}] \
        [lmap row [kit_compare::over_factor [lreverse $rows] leakage 2] {dict get $row cell}]
} -result {{b a} {a b}}
