# Kit comparison page

proc kit_compare::show {value} {
    set size [expr {abs($value)}]
    if {$size >= 100} {
        return [format %.0f $value]
    } elseif {$size >= 10} {
        return [format %.1f $value]
    } elseif {$size >= 1} {
        return [format %.2f $value]
    } elseif {$size == 0} {
        return 0
    }
    return [format %.3g $value]
}

proc kit_compare::plain {value} {
    return [string map {e+ e} [format %g $value]]
}

proc kit_compare::list_table {title header rows {widths ""}} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1"]
    if {$widths ne ""} {
        lappend lines "   :widths: $widths"
    }
    lappend lines ""
    foreach row [linsert $rows 0 $header] {
        if {[llength $row] != [llength $header]} {
            error "kit_compare: table '$title' has a row of [llength $row] cells under [llength $header] headings"
        }
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]\n
}

proc kit_compare::kind_sentence {kind standing} {
    set loses [dict get $standing loses]
    set total [dict get $standing total]
    set units {
        area {um2 1e0} "rise delay" {ps 1e12} "fall delay" {ps 1e12}
        "input capacitance" {fF 1e15} "energy per cycle" {fJ 1e15} leakage {pW 1e12}
    }
    lassign [dict get $units $kind] unit scale
    if {![llength $loses]} {
        return ""
    }
    set worst [extreme $loses -greatest]
    set where [dict get $worst where]
    set cells [lsort -unique [lmap row $loses {dict get $row cell}]]
    set sentence [format "%s%s is greater in %d of %d comparisons (%s). The widest gap is %s times, %s against %s %s for %s%s." \
        [string toupper [string index $kind 0]] [string range $kind 1 end] \
        [llength $loses] $total [join $cells ", "] \
        [show [ratio $worst]] \
        [show [expr {[dict get $worst ours] * $scale}]] \
        [show [expr {[dict get $worst kit] * $scale}]] $unit \
        [dict get $worst cell] [expr {$where eq "" ? "" : " ($where)"}]]
    return $sentence
}

proc kit_compare::model_note {pairs} {
    set ours {}
    set theirs {}
    foreach pair $pairs {
        dict for {model count} [dict get $pair ours models] {lappend ours $model}
        dict for {model count} [dict get $pair kit models] {lappend theirs $model}
    }
    set ours [lsort -unique $ours]
    set theirs [lsort -unique $theirs]
    set only_ours [lmap model $ours {expr {$model in $theirs ? [continue] : $model}}]
    set only_theirs [lmap model $theirs {expr {$model in $ours ? [continue] : $model}}]
    if {![llength $only_ours] && ![llength $only_theirs]} {
        return ""
    }
    return "The at12t cells use [join $ours {, }] and the kit's use [join $theirs {, }].\
        A high-threshold device (_hvt) leaks far less when it is off."
}

proc kit_compare::side_note {pairs} {
    set levels [lsort -unique [lmap pair $pairs {
        if {[llength [dict get $pair ours inputs]] < 2} {
            continue
        }
        dict get $pair ours side
    }]]
    switch -- $levels {
        "" {return ""}
        0 {return "Inputs that do not switch are held at 0 V."}
        1 {return "Inputs that do not switch are held at VDD."}
    }
    error "kit_compare: cells hold their other inputs at differing levels ($levels)"
}

proc kit_compare::number_word {count} {
    set words {zero one two three four five six seven eight nine}
    if {[string is integer -strict $count] && $count >= 0 && $count < [llength $words]} {
        return [lindex $words $count]
    }
    return $count
}

# Return the lines of the delay cell's section. delay holds corner, stages,
# gate, the two cells as ours and kit, and figures with each side's arcs,
# leakage and energy.
proc kit_compare::delay_section {delay} {
    variable ramp
    variable load
    variable lead
    variable even
    variable first_edge
    variable corners
    set corner [dict get $delay corner]
    set stages [dict get $delay stages]
    set gate [dict get $delay gate]
    set ours [dict get $delay ours]
    set kit [dict get $delay kit]
    set mine [dict get $delay figures ours]
    set theirs [dict get $delay figures kit]
    set cycle [delay_cycle]
    set condition [dict get $corners $corner]
    set title "Delay cell at $corner"
    set out [list $title [string repeat - [string length $title]] ""]

    lappend out "[dict get $ours name] is set beside [number_word $stages] $gate in series,\
        from A to X. The chain is written around the gate's netlist from ``signoff extract``,\
        with nothing between the stages but the gates' own pins, and its area is $stages times\
        the gate's LEF SIZE of [join [lmap value [dict get $kit gate_size] {show $value}] { x }] um.\
        Both are simulated at $corner only, the $corner model section at\
        [plain [dict get $condition vdd]] V and [dict get $condition temp] C, because ngspice\
        stops at ss on a BSIM4 parameter check of the gate's long pfet_01v8_hvt." ""

    set high [expr {([dict get $cycle high] - $ramp) * 1e9}]
    set low [expr {([dict get $cycle low] - $ramp) * 1e9}]
    set period [expr {([dict get $cycle high] + [dict get $cycle low]) * 1e9}]
    lappend out "They run on the testbench below, with its [plain [expr {$ramp * 1e9}]] ns linear\
        ramps and [plain [expr {$load * 1e15}]] fF load, but on a cycle of their own, because\
        the delay cell resets the joints of Mn2 only while A is low. The input slew is the\
        whole ramp from 0 to VDD, so it is [plain [expr {0.8 * $ramp * 1e9}]] ns from 10% to\
        90% of VDD and [plain [expr {0.6 * $ramp * 1e9}]] ns from 20% to 80%, the thresholds\
        of the kit's Liberty. A rises first at [plain [expr {$first_edge * 1e9}]] ns and makes one\
        unmeasured cycle. In every cycle A is fully high for [plain $high] ns before it falls\
        and fully low for [plain $low] ns before it rises again, so every measured rise follows\
        [plain $low] ns of A low, and a cycle lasts [plain $period] ns. The figures come from\
        the second cycle." ""

    # Figures of both sides
    set rows [list \
        [list "Area (um2)" area [dict get $ours area] [dict get $kit area]] \
        [list "Rise delay (ps)" "" [expr {[dict get $mine arcs A rise_delay] * 1e12}] \
            [expr {[dict get $theirs arcs A rise_delay] * 1e12}]] \
        [list "Fall delay (ps)" "fall delay" [expr {[dict get $mine arcs A fall_delay] * 1e12}] \
            [expr {[dict get $theirs arcs A fall_delay] * 1e12}]]]
    foreach {label kind key} {
        "Energy per rise (fJ)" "energy per rise" rise
        "Energy per fall (fJ)" "energy per fall" fall
        "Energy per rise and fall (fJ)" "energy per rise and fall" sum
    } {
        lappend rows [list $label $kind [expr {[dict get $mine energy $key] * 1e15}] \
            [expr {[dict get $theirs energy $key] * 1e15}]]
    }
    lappend rows [list "Energy per cycle, with load and leakage (fJ)" "" \
        [expr {[dict get $mine arcs A energy] * 1e15}] [expr {[dict get $theirs arcs A energy] * 1e15}]]
    foreach state {0 1} {
        lappend rows [list "Leakage, A = $state (pW)" "leakage with A = $state" \
            [expr {[dict get $mine leakage $state] * 1e12}] [expr {[dict get $theirs leakage $state] * 1e12}]]
    }
    set table {}
    set counted {}
    foreach row $rows {
        lassign $row label kind value other
        set ratio none
        if {$value > 0 && $other > 0} {
            set ratio [show [expr {$value / $other}]]
        }
        lappend table [list $label [show $value] [show $other] $ratio]
        if {$kind ne ""} {
            lappend counted [dict create kind $kind cell [dict get $ours name] where "" ours $value kit $other]
        }
    }
    set chain_label "$stages x [string map {sky130_fd_sc_hd__ ""} $gate]"
    lappend out [list_table "[dict get $ours name] against $stages $gate at $corner" \
        [list Figure [dict get $ours name] $chain_label Ratio] $table {40 20 20 20}]

    # Losses and gains by the page's rule
    set loses {}
    set ahead {}
    dict for {kind standing} [standing $counted] {
        if {[llength [dict get $standing loses]]} {
            lappend loses $kind
        } elseif {[llength [dict get $standing ahead]]} {
            lappend ahead $kind
        }
    }
    set sentence "By the [format %g [expr {100 * $even}]]% rule above, [dict get $ours name]"
    if {[llength $loses]} {
        append sentence " loses on [series $loses]"
    }
    if {[llength $loses] && [llength $ahead]} {
        append sentence " and"
    }
    if {[llength $ahead]} {
        append sentence " is ahead on [series $ahead]"
    }
    if {![llength $loses] && ![llength $ahead]} {
        append sentence " is within [format %g [expr {100 * $even}]]% of the chain on every figure"
    }
    lappend out "$sentence. The rise delay is not counted, because it is what each side is\
        there to give, and the energy per cycle is not counted apart from the internal\
        energies that it holds." ""
    return $out
}

# Return the sentence that sets the transient's solver options beside the
# ones that sign-off and the characteriser take from the [spice] section of
# the sign-off configuration. They are read as the page is written, so the
# sentence follows any change to that section.
proc kit_compare::solver_note {} {
    variable root
    variable rshunt
    variable signoff_config
    set options [spice::options kit_compare [file join $root $signoff_config]]
    set signoff {}
    foreach word [regexp -all -inline {\S+} $options] {
        if {![regexp {^(\w+)=(\S+)$} $word -> name value]} {
            error "kit_compare: $signoff_config gives the option '$word', not NAME=VALUE"
        }
        set name [string tolower $name]
        if {[dict exists $signoff $name]} {
            error "kit_compare: $signoff_config gives the option $name twice"
        }
        dict set signoff $name [number $value "option $name in $signoff_config"]
    }

    # Name every option that is set on one side only or to another value
    set transient [dict create rshunt $rshunt]
    set differ {}
    foreach name [dict keys [dict merge $signoff $transient]] {
        if {![dict exists $signoff $name] || ![dict exists $transient $name]
                || [dict get $signoff $name] != [dict get $transient $name]} {
            lappend differ $name
        }
    }
    set sentence "Every sign-off simulation and the characteriser run with ``$options``,\
        as the \[spice\] section of $signoff_config gives them"
    if {![llength $differ]} {
        return "$sentence, which are the transient's options too."
    }
    return "$sentence, so the transient differs from sign-off in [series $differ]."
}

# Join words as a list in a sentence
proc kit_compare::series {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc kit_compare::page {pairs results run quote {delay ""}} {
    variable leak_factor
    variable load
    variable ramp
    variable first_edge
    variable half_period
    variable lead
    variable even
    variable rshunt
    variable leak_rshunt
    variable leak_gmin
    variable leak_abstol
    variable leak_balance
    variable leak_floor
    variable level_margin
    variable corners

    set rows [comparison_rows $pairs $results]
    set standing [standing $rows]
    set kinds {area "rise delay" "fall delay" "input capacitance" "energy per cycle" leakage}
    set out {}

    lappend out ".. Generated by benches/kit_compare.tcl (make compare) from the run given\
        under Run. Edit the script and run it again rather than editing this page." ""
    lappend out "Comparison with the kit's cells" "===============================" ""
    set names [lmap pair $pairs {dict get $pair ours name}]
    if {[llength $names] > 1} {
        set names "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
    }
    lappend out "This page sets $names beside the sky130_fd_sc_hd cells of the same\
        function. Both sides are simulated on one testbench from the netlists that\
        ``signoff extract`` writes, at the [join [dict keys $results] { and }] corners.\
        You can regenerate it with ``make compare`` after a change to a layout, and\
        commit it with the change." ""
    if {$delay ne ""} {
        set title "Delay cell at [dict get $delay corner]"
        lset out end-1 "[lindex $out end-1] It also sets [dict get $delay ours name] beside\
            [number_word [dict get $delay stages]] [dict get $delay gate] in series at\
            [dict get $delay corner] (see $title)."
    }

    # Losses
    lappend out "Where at12t loses" "-----------------" ""
    lappend out "A figure counts as a loss where at12t's is more than [format %g [expr {100 * $even}]]% above\
        the kit's, and as a gain where it is more than [format %g [expr {100 * $even}]]% below.\
        Lower is better for every figure." ""
    foreach kind $kinds {
        if {![dict exists $standing $kind]} {
            continue
        }
        set sentence [kind_sentence $kind [dict get $standing $kind]]
        if {$sentence eq ""} {
            continue
        }
        if {$kind eq "area"} {
            set heights [lsort -unique [lmap pair $pairs {
                list [lindex [dict get $pair ours size] 1] [lindex [dict get $pair kit size] 1]
            }]]
            if {[llength $heights] == 1} {
                lassign [lindex $heights 0] mine theirs
                append sentence " The at12t row is [show $mine] um high and the kit's is [show $theirs] um."
            }
        }
        if {$kind eq "leakage"} {
            set note [model_note $pairs]
            if {$note ne ""} {
                append sentence " $note"
            }
        }
        lappend out "* $sentence" ""
    }
    set gains {}
    foreach kind $kinds {
        if {[dict exists $standing $kind] && [llength [dict get $standing $kind ahead]]} {
            set best [extreme [dict get $standing $kind ahead] -least]
            lappend gains [format "* %s%s is lower in %d of %d comparisons, at best %s times the kit's (%s%s)." \
                [string toupper [string index $kind 0]] [string range $kind 1 end] \
                [llength [dict get $standing $kind ahead]] [dict get $standing $kind total] \
                [show [ratio $best]] [dict get $best cell] \
                [expr {[dict get $best where] eq "" ? "" : ", [dict get $best where]"}]] ""
        }
    }
    if {[llength $gains]} {
        lappend out "at12t is ahead on these figures:" "" {*}$gains
    }

    # Area
    lappend out "Area and devices" "----------------" ""
    set table {}
    foreach pair $pairs {
        foreach side {ours kit} {
            set cell [dict get $pair $side]
            lassign [dict get $cell size] width height
            set devices [join [lmap {model count} [dict get $cell models] {
                string cat $count " x " [string map {sky130_fd_pr__ ""} $model]
            }] ", "]
            lappend table [list [dict get $cell name] "[show $width] x [show $height]" \
                [show [dict get $cell area]] $devices]
        }
    }
    lappend out [list_table "Area from the LEF SIZE" {Cell "Size (um)" "Area (um2)" Devices} $table {30 16 12 42}]

    # Switching
    foreach {corner figures} $results {
        set condition [dict get $corners $corner]
        lappend out "Switching at $corner" [string repeat - [string length "Switching at $corner"]] ""
        lappend out "Corner $corner is the $corner model section at [plain [dict get $condition vdd]] V\
            and [dict get $condition temp] C." ""
        set table {}
        foreach pair $pairs {
            foreach side {ours kit} {
                set name [dict get $pair $side name]
                dict for {arc values} [dict get $figures $name arcs] {
                    lappend table [list $name $arc \
                        [show [expr {[dict get $values rise_delay] * 1e12}]] \
                        [show [expr {[dict get $values fall_delay] * 1e12}]] \
                        [show [expr {[dict get $values cap_rise] * 1e15}]] \
                        [show [expr {[dict get $values cap_fall] * 1e15}]] \
                        [show [expr {[dict get $values energy] * 1e15}]] \
                        [show [expr {[dict get $values energy_less_load] * 1e15}]]]
                }
            }
        }
        lappend out [list_table "Delay, input capacitance and energy at $corner" \
            {Cell Input "Rise (ps)" "Fall (ps)" "Input cap, rise (fF)" "Input cap, fall (fF)" \
                "Energy (fJ)" "Less load (fJ)"} $table {28 6 9 9 11 11 12 12}]
    }

    # Leakage
    lappend out "Leakage" "-------" ""
    lappend out "Leakage power is in pW. Each row is one input state, with 1 at VPWR." ""
    set over [over_factor $rows leakage $leak_factor]
    if {[llength $over]} {
        lappend out "These states leak more than [plain $leak_factor] times the kit's cell:" ""
        foreach row $over {
            lappend out [format "* %s, %s: %s against %s pW, %s times" [dict get $row cell] \
                [dict get $row where] [show [expr {[dict get $row ours] * 1e12}]] \
                [show [expr {[dict get $row kit] * 1e12}]] [show [ratio $row]]]
        }
        lappend out ""
    } else {
        lappend out "No state leaks more than [plain $leak_factor] times the kit's cell." ""
    }
    foreach pair $pairs {
        set ours [dict get $pair ours]
        set kit [dict get $pair kit]
        set inputs [dict get $ours inputs]
        set header [list {*}$inputs]
        foreach corner [dict keys $results] {
            lappend header "at12t $corner" "kit $corner"
        }
        set table {}
        for {set state 0} {$state < (1 << [llength $inputs])} {incr state} {
            set row [dict values [state_values $inputs $state]]
            dict for {corner figures} $results {
                foreach cell [list $ours $kit] {
                    lappend row [show [expr {[dict get $figures [dict get $cell name] leakage $state] * 1e12}]]
                }
            }
            lappend table $row
        }
        lappend out [list_table "[dict get $ours name] against [dict get $kit name]" $header $table]
    }

    if {$delay ne ""} {
        lappend out {*}[delay_section $delay]
    }

    # Definitions
    lappend out "Testbench" "---------" ""
    lappend out "Every instance has its own VPWR source, which also feeds VPB, and its own\
        0 V VGND source, which also takes VNB. Each input has its own source, and the\
        output drives an ideal [plain [expr {$load * 1e15}]] fF capacitor to ground. Ports\
        are connected by name from each netlist's .subckt line. The measured input\
        makes one cycle: low until [plain [expr {$first_edge * 1e9}]] ns, a\
        [plain [expr {$ramp * 1e9}]] ns linear ramp from 0 to VDD, high for\
        [plain [expr {$half_period * 1e9}]] ns from the start of the ramp, and the same\
        ramp back down. [side_note $pairs] VDD is the corner's supply." ""
    lappend out [list_table "Definitions" {Figure Definition} [list \
        [list "Rise, fall delay" "From the input's crossing of VDD/2 to the output's, for a rising and a falling output."] \
        [list "Input capacitance" "Charge delivered by the input's source over a window that holds one edge and its settling, divided by VDD. The rising window opens [plain [expr {$lead * 1e9}]] ns before the rising edge and closes [plain [expr {$lead * 1e9}]] ns before the falling one, and the falling window likewise."] \
        [list "Energy" "VDD times the charge drawn from the VPWR source over one whole input cycle of [plain [expr {2 * $half_period * 1e9}]] ns, from [plain [expr {$lead * 1e9}]] ns before the rising edge. The load's charge is included. Less load subtracts the load's C VDD^2."] \
        {*}[expr {$delay eq "" ? "" : [list [list "Energy per rise, per fall" "VDD times the charge drawn from the VPWR source over the window of one input edge, less the leakage over the window and, on the edge where the output rises, less the load's C VDD^2. The window of the rising edge opens [plain [expr {$lead * 1e9}]] ns before it and closes [plain [expr {$lead * 1e9}]] ns before the falling edge, and the window of the falling edge closes [plain [expr {$lead * 1e9}]] ns before the next rise would start. The leakage is that of the input state before the input crosses VDD/2 and then that of the state after it. This is the internal energy that a Liberty file gives for the edge."]]}] \
        [list "Leakage" "VDD times the current drawn from the VPWR source, which also feeds VPB, at the operating point of each input state. Each cell's leakage is read from an instance of its own, of the netlist that ``signoff extract`` writes without wire resistance: at DC the wires carry no drop worth a fA, and a wire of under an ohm on a node at 1.8 V blurs the supply's current by about 1 fA in double precision."] \
        ] {20 80}]
    set state [dict get $quote state]
    set label [join [lmap {pin value} [state_values [dict get $quote inputs] $state] {
        string cat $pin " = " $value
    }] ", "]
    set simulated [dict get $results [dict get $quote corner] [dict get $quote cell] leakage $state]
    set factor [expr {[dict get $quote power] / $simulated}]
    if {$factor < 10} {
        error [format "kit_compare: %s gives %s only %.3g times the simulated leakage, so the page's note on it no longer holds" \
            [dict get $quote file] [dict get $quote cell] $factor]
    }
    lappend out "The transient runs with rshunt at [plain $rshunt] ohm and leaves every other\
        option at ngspice's default. The leakage operating points raise it to [plain $leak_rshunt] ohm,\
        because a [plain $rshunt] ohm shunt from every node to ground draws about\
        [show [expr {1.8 / $rshunt * 1e12}]] pA at 1.8 V, as much as the kit's cells leak in\
        some states. No node of these static cells floats, so the operating points need no\
        shunt. They also lower gmin to [plain $leak_gmin] S from the default 1e-12 S, for\
        the same reason, and set abstol to [plain $leak_abstol] A so that currents far\
        below 1 pA converge. [solver_note]" ""
    lappend out "These leakage figures are what the combined models give, and the PDK's own\
        Liberty gives far larger leakage for its cells\
        ([show [expr {[dict get $quote power] * 1e12}]] pW in [dict get $quote file] for\
        [dict get $quote cell] with $label, [show $factor] times the\
        [show [expr {$simulated * 1e12}]] pW simulated here at [dict get $quote corner]),\
        so a leakage ratio on this page describes the models and is not a silicon figure." ""
    lappend out "The run fails rather than print a figure when ngspice reports an operating point\
        that did not converge, when an output edge falls outside the half cycle of the input\
        edge that causes it, when the output is not within\
        [format %g [expr {100 * $level_margin}]]% of its rail before each input edge, when an\
        input charge has the wrong sign, or when a cycle draws less than the load's C VDD^2.\
        It also fails when a state draws no positive current from VPWR, or when the current\
        that leaves by VGND and VNB differs from what VPWR and the inputs deliver by more\
        than [format %g [expr {100 * $leak_balance}]]% plus [plain [expr {$leak_floor * 1e15}]] fA." ""
    if {$delay ne ""} {
        lset out end-1 "[lindex $out end-1] In the delay comparison it fails when the window\
            of the input edge on which the output rises draws less than the load's C VDD^2\
            from VPWR, or when the other window draws no positive charge."
    }

    # Run
    lappend out "Run" "---" ""
    lappend out [list_table "The run that made this page" {Item Value} [list \
        [list Command "``[dict get $run command]``"] \
        [list Commit "[dict get $run commit][dict get $run dirty]"] \
        [list Simulator [dict get $run simulator]] \
        [list Models [dict get $run models]] \
        [list Netlists [dict get $run netlists]] \
        [list "Run folders" [dict get $run folders]] \
        [list "Run time" [dict get $run time]] \
        ] {20 80}]
    return [join $out \n]
}

# Record the run

# Return the paths that a git status --porcelain -z listing names, less skip
proc kit_compare::uncommitted {status skip} {
    set fields [split [string trimright $status \0] \0]
    set paths {}
    for {set index 0} {$index < [llength $fields]} {incr index} {
        set field [lindex $fields $index]
        set path [string range $field 3 end]

        # A rename or copy is followed by its source path
        if {[string match {*[RC]*} [string range $field 0 1]]} {
            incr index
        }
        if {$path ne $skip} {
            lappend paths $path
        }
    }
    return [lsort -unique $paths]
}

# Return {commit note}, where the note names every uncommitted path but the page
proc kit_compare::git_commit {page} {
    variable root
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set base [file normalize $root]/
    set page [file normalize $page]
    if {[string first $base $page] == 0} {
        set page [string range $page [string length $base] end]
    }
    set paths [uncommitted [exec git -C $root status --porcelain -z --untracked-files=all] $page]
    if {![llength $paths]} {
        return [list $commit ""]
    }
    return [list $commit ", with uncommitted changes in [join $paths {, }]"]
}
