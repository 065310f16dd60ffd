# Kit comparison measurements

# Figures

proc kit_compare::level_check {values prefix cell label vdd want} {
    variable level_margin
    set level [dict get $values ${prefix}_$label]
    set moment [dict get {
        before_rise "before the rising input edge"
        before_fall "before the falling input edge"
        end "at the end of the cycle"
    } $label]
    if {abs($level - $want * $vdd) > $level_margin * $vdd} {
        error [format "kit_compare: %s output is %.4g V %s, not within %g%% of %s" \
            $cell $level $moment [expr {100 * $level_margin}] [expr {$want ? "VPWR" : "VGND"}]]
    }
}

# Return the switching figures of one arc instance in SI units. Each output
# edge must fall between the input edge that causes it and the next one,
# and the output must rest at the expected rail before each input edge.
proc kit_compare::arc_figures {values instance vdd} {
    variable load
    variable load_share
    set prefix [dict get $instance prefix]
    set cell "[dict get $instance cell] through [dict get $instance arc]"
    set invert [expr {[dict get $instance sense] eq "invert"}]
    set edges [edges [dict get $instance cycle]]

    level_check $values $prefix $cell before_rise $vdd $invert
    level_check $values $prefix $cell before_fall $vdd [expr {!$invert}]
    level_check $values $prefix $cell end $vdd $invert

    set windows [dict create \
        rise [list [dict get $edges rise] [dict get $edges fall]] \
        fall [list [dict get $edges fall] [dict get $edges stop]]]
    set figures {}
    foreach edge {rise fall} {
        set cause [expr {$invert ? ($edge eq "rise" ? "fall" : "rise") : $edge}]
        lassign [dict get $windows $cause] from to
        set input [dict get $values ${prefix}_in_$cause]
        set output [dict get $values ${prefix}_out_$edge]
        if {$input < $from || $input >= $to} {
            error [format "kit_compare: %s input %s crosses half VDD at %.4g ns, outside %.4g to %.4g ns" \
                $cell $cause [expr {$input * 1e9}] [expr {$from * 1e9}] [expr {$to * 1e9}]]
        }
        if {$output < $from || $output >= $to} {
            error [format "kit_compare: %s output %s crosses half VDD at %.4g ns, outside the %s input edge's %.4g to %.4g ns" \
                $cell $edge [expr {$output * 1e9}] $cause [expr {$from * 1e9}] [expr {$to * 1e9}]]
        }
        dict set figures ${edge}_delay [expr {$output - $input}]
        dict set figures in_$cause $input
    }

    # ngspice counts a source's current from + to - through it, so a source
    # that delivers charge shows a negative integral
    set rise_charge [expr {-[dict get $values ${prefix}_q_rise]}]
    set fall_charge [expr {-[dict get $values ${prefix}_q_fall]}]
    if {$rise_charge <= 0 || $fall_charge >= 0} {
        error [format "kit_compare: %s input charge has the wrong sign (%.4g C on the rising edge, %.4g C on the falling)" \
            $cell $rise_charge $fall_charge]
    }
    dict set figures cap_rise [expr {$rise_charge / $vdd}]
    dict set figures cap_fall [expr {-$fall_charge / $vdd}]

    set energy [expr {-$vdd * [dict get $values ${prefix}_q_supply]}]
    set load_energy [expr {$load * $vdd * $vdd}]
    if {$energy < $load_share * $load_energy} {
        error [format "kit_compare: %s draws %.4g fJ from VPWR in a cycle, less than the load's %.4g fJ" \
            $cell [expr {$energy * 1e15}] [expr {$load_energy * 1e15}]]
    }
    dict set figures energy $energy
    dict set figures energy_less_load [expr {$energy - $load_energy}]
    foreach edge {rise fall} {
        dict set figures supply_$edge [expr {-$vdd * [dict get $values ${prefix}_q_supply_$edge]}]
    }
    return $figures
}

# Return {rise fall sum}, the internal energy of each edge of a one-input
# cell: VDD times the charge drawn from VPWR over the edge's window, less
# the leakage over the window, less the load's C VDD^2 on the edge where
# the output rises. The leakage is that of the state before the input's
# crossing of half VDD and then that of the state after it. The window where
# the output rises must draw the load's C VDD^2, and the other must draw a
# positive charge.
proc kit_compare::internal_energy {figures leakage instance vdd} {
    variable lead
    variable load
    variable load_share
    set cell "[dict get $instance cell] through [dict get $instance arc]"
    if {[llength [dict get $instance inputs]] != 1} {
        error "kit_compare: $cell has [llength [dict get $instance inputs]] inputs, and internal energy is read for one"
    }
    foreach state {0 1} {
        if {![dict exists $leakage $state]} {
            error "kit_compare: $cell has no leakage figure for A = $state"
        }
    }
    set edges [edges [dict get $instance cycle]]
    set output_rise [expr {[dict get $instance sense] eq "invert" ? "fall" : "rise"}]
    set load_energy [expr {$load * $vdd * $vdd}]
    set windows [dict create \
        rise [list [dict get $edges rise] [dict get $edges fall] 0 1] \
        fall [list [dict get $edges fall] [dict get $edges stop] 1 0]]
    set result {}
    dict for {edge window} $windows {
        lassign $window start end before after
        set from [expr {$start - $lead}]
        set to [expr {$end - $lead}]
        set drawn [dict get $figures supply_$edge]
        set crossing [dict get $figures in_$edge]
        if {$edge eq $output_rise} {
            if {$drawn < $load_share * $load_energy} {
                error [format "kit_compare: %s draws %.4g fJ from VPWR on the input's %s edge, less than the load's %.4g fJ" \
                    $cell [expr {$drawn * 1e15}] [dict get {rise rising fall falling} $edge] [expr {$load_energy * 1e15}]]
            }
        } elseif {$drawn <= 0} {
            error [format "kit_compare: %s draws %.4g fJ from VPWR on the input's %s edge, not a positive energy" \
                $cell [expr {$drawn * 1e15}] [dict get {rise rising fall falling} $edge]]
        }
        set leaked [expr {[dict get $leakage $before] * ($crossing - $from)
            + [dict get $leakage $after] * ($to - $crossing)}]
        set energy [expr {$drawn - $leaked}]
        if {$edge eq $output_rise} {
            set energy [expr {$energy - $load_energy}]
        }
        dict set result $edge $energy
    }
    dict set result sum [expr {[dict get $result rise] + [dict get $result fall]}]
    return $result
}

# Return state -> power, VDD times the current drawn from VPWR. The current
# that leaves by the ground pins must match what VPWR and the inputs deliver,
# so a swapped sign or a lost path fails here.
proc kit_compare::leak_figures {values instance vdd} {
    variable leak_balance
    variable leak_floor
    set prefix [dict get $instance prefix]
    set cell [dict get $instance cell]
    set figures {}
    for {set state 0} {$state < (1 << [llength [dict get $instance inputs]])} {incr state} {
        set key ${prefix}_s$state
        set supply [dict get $values ${key}_supply]
        set drawn [expr {$supply + [dict get $values ${key}_inputs]}]
        set ground [dict get $values ${key}_ground]
        if {$supply <= 0} {
            error [format "kit_compare: %s in state %d draws %.4g A from VPWR, not a positive current" \
                $cell $state $supply]
        }
        if {abs($ground - $drawn) > $leak_balance * abs($drawn) + $leak_floor} {
            error [format "kit_compare: %s in state %d returns %.4g A by its ground pins but draws %.4g A" \
                $cell $state $ground $drawn]
        }
        dict set figures $state [expr {$supply * $vdd}]
    }
    return $figures
}

# Return cell -> {arcs {input figures} leakage {state power}} for one corner
proc kit_compare::corner_figures {values instances vdd} {
    set figures {}
    foreach instance $instances {
        set cell [dict get $instance cell]
        dict set figures $cell arcs [dict get $instance arc] [arc_figures $values $instance $vdd]
        if {[dict get $instance leak]} {
            dict set figures $cell leakage [leak_figures $values $instance $vdd]
        }
    }
    return $figures
}

# Losses and gains

# Return the rows of one kind whose ratio ours / kit lies above factor, in
# the order given
proc kit_compare::over_factor {rows kind factor} {
    set over {}
    foreach row $rows {
        if {[dict get $row kind] eq $kind && [ratio $row] > $factor} {
            lappend over $row
        }
    }
    return $over
}

proc kit_compare::ratio {row} {
    return [expr {double([dict get $row ours]) / [dict get $row kit]}]
}

# Return the row of greatest ratio ours / kit, or of least with -least.
# Rows are dicts holding ours and kit.
proc kit_compare::extreme {rows {which -greatest}} {
    if {$which ni {-greatest -least}} {
        error "kit_compare: extreme takes -greatest or -least, not '$which'"
    }
    set best {}
    foreach row $rows {
        set ratio [ratio $row]
        if {$best eq ""
                || ($which eq "-greatest" && $ratio > $best_ratio)
                || ($which eq "-least" && $ratio < $best_ratio)} {
            set best $row
            set best_ratio $ratio
        }
    }
    return $best
}

# Rows are dicts of kind, cell, where, ours and kit, all lower-is-better.
# Return kind -> {loses rows ahead rows total count}.
proc kit_compare::standing {rows} {
    variable even
    set result {}
    foreach row $rows {
        set kind [dict get $row kind]
        if {[dict get $row kit] <= 0 || [dict get $row ours] <= 0} {
            error "kit_compare: $kind of [dict get $row cell] ([dict get $row where]) is not positive"
        }
        if {![dict exists $result $kind]} {
            dict set result $kind [dict create loses {} ahead {} total 0]
        }
        dict with result $kind {
            incr total
            set ratio [ratio $row]
            if {$ratio > 1 + $even} {
                lappend loses $row
            } elseif {$ratio < 1 / (1 + $even)} {
                lappend ahead $row
            }
        }
    }
    return $result
}

proc kit_compare::comparison_rows {pairs results} {
    set rows {}
    foreach pair $pairs {
        set ours [dict get $pair ours]
        set kit [dict get $pair kit]
        lappend rows [dict create kind area cell [dict get $ours name] where "" \
            ours [dict get $ours area] kit [dict get $kit area]]
        dict for {corner figures} $results {
            set mine [dict get $figures [dict get $ours name]]
            set theirs [dict get $figures [dict get $kit name]]
            dict for {arc values} [dict get $mine arcs] {
                foreach {kind key} {
                    "rise delay" rise_delay "fall delay" fall_delay
                    "input capacitance" cap_rise "energy per cycle" energy
                } {
                    lappend rows [dict create kind $kind cell [dict get $ours name] \
                        where "through $arc, $corner" ours [dict get $values $key] \
                        kit [dict get $theirs arcs $arc $key]]
                }
            }
            dict for {state figure} [dict get $mine leakage] {
                set label [join [lmap {pin value} [state_values [dict get $ours inputs] $state] {
                    string cat $pin " = " $value
                }] ", "]
                lappend rows [dict create kind leakage cell [dict get $ours name] \
                    where "$label, $corner" ours $figure kit [dict get $theirs leakage $state]]
            }
        }
    }
    return $rows
}
