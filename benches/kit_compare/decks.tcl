# Kit comparison decks

# Write the deck

proc kit_compare::si {value} {
    return [format %.6g $value]
}

proc kit_compare::instance_line {name cell ports connections} {
    set nodes {}
    foreach port $ports {
        if {![dict exists $connections $port]} {
            error "kit_compare: port $port of $cell is not driven by the bench"
        }
        lappend nodes [dict get $connections $port]
    }
    foreach port [dict keys $connections] {
        if {$port ni $ports} {
            error "kit_compare: $cell has no port $port"
        }
    }
    return "$name [join $nodes] $cell"
}

# Return the input cycle of the logic cells: high and low run from the
# start of one ramp to the start of the next, and warm counts the
# unmeasured cycles before the measured one
proc kit_compare::logic_cycle {} {
    variable first_edge
    variable half_period
    return [dict create first_edge $first_edge high $half_period low $half_period warm 0]
}

proc kit_compare::delay_cycle {} {
    variable first_edge
    variable ramp
    variable delay
    return [dict create first_edge $first_edge high [expr {$ramp + [dict get $delay hold]}] \
        low [expr {$ramp + [dict get $delay rest]}] warm 1]
}

# Return the measured cycle's rise, fall and stop times
proc kit_compare::edges {cycle} {
    set period [expr {[dict get $cycle high] + [dict get $cycle low]}]
    set rise [expr {[dict get $cycle first_edge] + [dict get $cycle warm] * $period}]
    set fall [expr {$rise + [dict get $cycle high]}]
    return [dict create rise $rise fall $fall stop [expr {$fall + [dict get $cycle low]}]]
}

proc kit_compare::input_wave {vdd cycle} {
    variable ramp
    set points {0 0}
    set start [dict get $cycle first_edge]
    for {set count 0} {$count <= [dict get $cycle warm]} {incr count} {
        set fall [expr {$start + [dict get $cycle high]}]
        lappend points $start 0 [expr {$start + $ramp}] $vdd $fall $vdd [expr {$fall + $ramp}] 0
        set start [expr {$fall + [dict get $cycle low]}]
    }
    return "dc 0 pwl([join [lmap value $points {si $value}]])"
}

proc kit_compare::state_values {inputs state} {
    set count [llength $inputs]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        dict set values [lindex $inputs $index] [expr {($state >> ($count - 1 - $index)) & 1}]
    }
    return $values
}

# Return {lines connections}: an instance's own VPWR and VGND sources, and
# its supply and body pins on them
proc kit_compare::supplies {prefix vdd} {
    set lines [list "v${prefix}_vpwr ${prefix}_vpwr 0 [si $vdd]" "v${prefix}_vgnd ${prefix}_vgnd 0 0"]
    set connections [dict create VPWR ${prefix}_vpwr VPB ${prefix}_vpwr \
        VGND ${prefix}_vgnd VNB ${prefix}_vgnd]
    return [list $lines $connections]
}

# Return {text keys instances}: one instance for each arc, each with its
# own supply, ground and input sources. The first arc of a cell also holds
# that cell's leakage states. The input makes the logic cells' cycle
# unless another is given.
proc kit_compare::deck {corner cells {cycle ""}} {
    variable load
    variable lead
    variable step
    variable rshunt
    variable leak_rshunt
    variable leak_gmin
    variable leak_abstol

    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    if {$cycle eq ""} {
        set cycle [logic_cycle]
    }
    set edges [edges $cycle]
    set stop [dict get $edges stop]
    set lines [list "* at12t kit comparison, corner [dict get $corner name]"]
    if {[dict get $corner lib] ne ""} {
        lappend lines ".lib [dict get $corner lib] [dict get $corner section]"
    }
    set included {}
    foreach cell $cells {
        set pairs [list [dict get $cell netlist] [dict get $cell name]]
        if {[dict exists $cell dc_netlist]} {
            lappend pairs [dict get $cell dc_netlist] [dict get $cell dc_name]
        }
        foreach {path name} $pairs {
            set path [file normalize $path]
            if {$path ni $included} {
                subckt_ports $path $name
                lappend included $path
                lappend lines ".include $path"
            }
        }
    }
    lappend lines ".option rshunt=[si $rshunt]" ".temp [dict get $corner temp]" ""

    # Instances
    set instances {}
    set index 0
    foreach cell $cells {
        set name [dict get $cell name]
        set ports [subckt_ports [dict get $cell netlist] $name]
        set inputs [dict get $cell inputs]
        set first 1
        foreach arc [dict get $cell arcs] {
            if {$arc ni $inputs} {
                error "kit_compare: arc input $arc is not an input of $name"
            }
            set prefix k[incr index]
            lappend lines "* $prefix: $name through $arc"
            lassign [supplies $prefix $vdd] supply_lines connections
            lappend lines {*}$supply_lines
            foreach input $inputs {
                set node ${prefix}_[string tolower $input]
                dict set connections $input $node
                if {$input eq $arc} {
                    lappend lines "v$node $node 0 [input_wave $vdd $cycle]"
                } else {
                    lappend lines "v$node $node 0 dc [si [expr {[dict get $cell side] * $vdd}]]"
                }
            }
            set output ${prefix}_[string tolower [dict get $cell output]]
            dict set connections [dict get $cell output] $output
            lappend lines [instance_line x$prefix $name $ports $connections]
            lappend lines "c$prefix $output 0 [si $load]" ""
            lappend instances [dict create prefix $prefix cell $name arc $arc cycle $cycle \
                inputs $inputs sense [dict get $cell sense] leak $first \
                leak_prefix [expr {$first ? "${prefix}d" : ""}] \
                in ${prefix}_[string tolower $arc] out $output]

            # The leakage is read from an instance of its own, of the netlist
            # without wire resistance where the cell has one (dc_netlist and
            # dc_name): at DC its wires carry no drop worth a fA, and a wire
            # under an ohm on a node at 1.8 V blurs the supply's current by
            # about 1 fA in double precision
            if {$first} {
                set leak ${prefix}d
                set leak_name [expr {[dict exists $cell dc_name] ? [dict get $cell dc_name] : $name}]
                set leak_netlist [expr {[dict exists $cell dc_netlist] ? [dict get $cell dc_netlist] : [dict get $cell netlist]}]
                set leak_ports [subckt_ports $leak_netlist $leak_name]
                lappend lines "* $leak: $name for its leakage, from [file tail $leak_netlist]"
                lassign [supplies $leak $vdd] supply_lines connections
                lappend lines {*}$supply_lines
                foreach input $inputs {
                    set node ${leak}_[string tolower $input]
                    dict set connections $input $node
                    lappend lines "v$node $node 0 dc 0"
                }
                dict set connections [dict get $cell output] ${leak}_[string tolower [dict get $cell output]]
                lappend lines [instance_line x$leak $leak_name $leak_ports $connections] ""
            }
            set first 0
        }
    }

    # Transient measurements
    set windows [list \
        before_rise [expr {[dict get $edges rise] - $lead}] \
        before_fall [expr {[dict get $edges fall] - $lead}] \
        end [expr {$stop - $lead}]]
    set from [si [dict get $windows before_rise]]
    lappend lines ".control" "set num_threads=1" "tran [si $step] [si $stop]"
    set keys {}
    set echoes {}
    foreach instance $instances {
        set prefix [dict get $instance prefix]
        set in [dict get $instance in]
        set out [dict get $instance out]
        set measures [list \
            in_rise "when v($in)=[si $half] rise=1 td=$from" \
            in_fall "when v($in)=[si $half] fall=1 td=$from" \
            out_rise "when v($out)=[si $half] rise=1 td=$from" \
            out_fall "when v($out)=[si $half] fall=1 td=$from"]
        foreach {label time} $windows {
            lappend measures $label "find v($out) at=[si $time]"
        }
        lappend measures \
            q_rise "integ i(v$in) from=[si [dict get $windows before_rise]] to=[si [dict get $windows before_fall]]" \
            q_fall "integ i(v$in) from=[si [dict get $windows before_fall]] to=[si [dict get $windows end]]" \
            q_supply "integ i(v${prefix}_vpwr) from=[si [dict get $windows before_rise]] to=[si [dict get $windows end]]" \
            q_supply_rise "integ i(v${prefix}_vpwr) from=[si [dict get $windows before_rise]] to=[si [dict get $windows before_fall]]" \
            q_supply_fall "integ i(v${prefix}_vpwr) from=[si [dict get $windows before_fall]] to=[si [dict get $windows end]]"
        foreach {label measure} $measures {
            lappend lines "meas tran ${prefix}_$label $measure"
            lappend echoes "echo \"kc ${prefix}_$label \$&${prefix}_$label\""
            lappend keys ${prefix}_$label
        }
    }
    lappend lines {*}$echoes

    # Leakage operating points
    lappend lines "option rshunt=[si $leak_rshunt]" "option gmin=[si $leak_gmin]" \
        "option abstol=[si $leak_abstol]"
    set states 1
    foreach instance $instances {
        if {[dict get $instance leak]} {
            set states [expr {max($states, 1 << [llength [dict get $instance inputs]])}]
        }
    }
    for {set state 0} {$state < $states} {incr state} {
        set block {}
        foreach instance $instances {
            set inputs [dict get $instance inputs]
            if {![dict get $instance leak] || $state >= (1 << [llength $inputs])} {
                continue
            }
            set prefix [dict get $instance prefix]
            set leak [dict get $instance leak_prefix]
            set sources {}
            dict for {input value} [state_values $inputs $state] {
                set source v${leak}_[string tolower $input]
                lappend lines "alter $source dc = [si [expr {$value * $vdd}]]"
                lappend sources "i($source)"
            }
            set key ${prefix}_s$state
            lappend block "let ${key}_supply = -i(v${leak}_vpwr)" \
                "let ${key}_inputs = -([join $sources { + }])" \
                "let ${key}_ground = i(v${leak}_vgnd)"
            foreach part {supply inputs ground} {
                lappend block "echo \"kc ${key}_$part \$&${key}_$part\""
                lappend keys ${key}_$part
            }
        }
        lappend lines "op" {*}$block
    }
    lappend lines "echo \"kc end 1\"" ".endc" ".end"
    lappend keys end
    return [dict create text [join $lines \n]\n keys $keys instances $instances]
}

# Run ngspice

# Run each {name deck log}, at most parallel at once, and return name -> output
proc kit_compare::run_decks {jobs} {
    variable ngspice
    variable parallel
    set spice::ngspice $ngspice
    return [spice::run_decks kit_compare $jobs $parallel]
}

proc kit_compare::parse {output keys} {
    return [spice::parse kit_compare kc $output $keys]
}
