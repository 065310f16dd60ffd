#!/usr/bin/env tclsh
# Kit comparison bench

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval kit_compare {
    variable script [file normalize [info script]]
    variable root [file dirname [file dirname $script]]

    # Bench conditions shared by both libraries
    variable load 10e-15
    variable ramp 0.1e-9
    variable first_edge 1e-9
    variable half_period 5e-9
    variable lead 0.5e-9
    variable step 1e-12
    variable rshunt 1e12
    variable level_margin 0.1
    variable load_share 0.98
    variable even 0.05
    variable parallel 2

    # Leakage operating points. A 1 TOhm shunt on every node, or the default
    # 1e-12 S gmin across every junction, passes about 1.8 pA at 1.8 V, as
    # much as the kit's cells leak in some states, so the operating points
    # lift the shunt and lower gmin and abstol. Their currents still balance
    # only to about 2e-16 A whatever abstol, hence the floor.
    variable leak_rshunt 1e30
    variable leak_gmin 1e-18
    variable leak_abstol 1e-18
    variable leak_balance 0.01
    variable leak_floor 1e-15

    # the page names every state that leaks more than this many times the kit's
    variable leak_factor 2

    # Liberty figure quoted beside the simulated one
    variable liberty {
        corner ss base inv_1 state 1
        path {$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib}
    }

    variable ngspice ngspice

    # Magic's interpreter lacks the clock ensemble, so its command is called directly
    variable started [::tcl::clock::milliseconds]

    variable libraries {
        at12t {prefix at12t_ lef {lef/{cell}.lef}}
        kit   {prefix sky130_fd_sc_hd__ lef {$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef}}
    }
    variable functions {
        inv_1   {inputs A output Y sense invert arcs A side 1}
        buf_2   {inputs A output X sense follow arcs A side 1}
        nand4_1 {inputs {A B C D} output Y sense invert arcs {A D} side 1}
    }
    variable corners {
        tt {section tt vdd 1.8 temp 25}
        ss {section ss vdd 1.6 temp 100}
    }

    # Delay cell against a chain of the kit's delay gates. The chain runs at
    # tt only, because ngspice stops at ss on a BSIM4 parameter check of the
    # gate's long pfet_01v8_hvt (Dsub and Pclm negative in phighvt_model.46).
    # The resets of Mn2's joints act only while A is low, so A makes one
    # unmeasured cycle and is held fully low for rest before each rise, as on
    # the dlyr bench; hold is the time A is fully high.
    variable delay {
        cell at12t_dlyr_m
        gate sky130_fd_sc_hd__dlygate4sd3_1
        stages 3
        chain kit_dlygate4sd3_1_x3
        corner tt
        function {inputs A output Y sense follow arcs A side 1}
        rest 20e-9
        hold 16e-9
    }
}

proc kit_compare::say {message} {
    variable started
    set elapsed [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]
    puts [format "compare: %s (%.1f s)" $message $elapsed]
    flush stdout
}

proc kit_compare::number {text what} {
    return [spice::number kit_compare $text $what]
}

# Read netlists and views

proc kit_compare::read_text {path what} {
    return [spice::read_text kit_compare $path $what]
}

proc kit_compare::subckt_ports {path cell} {
    return [spice::subckt_ports kit_compare $path $cell]
}

proc kit_compare::device_models {path} {
    set models {}
    foreach line [split [read_text $path netlist] \n] {
        foreach word [regexp -all -inline {\S+} $line] {
            if {[regexp {^sky130_fd_pr__\w+$} $word]} {
                dict incr models $word
            }
        }
    }
    return $models
}

proc kit_compare::lef_size {path cell} {
    return [spice::lef_size kit_compare $path $cell]
}

# Return the size from the committed LEF, which must agree with the one
# just built where there is one
proc kit_compare::checked_size {lef built cell} {
    set size [lef_size $lef $cell]
    if {[file isfile $built] && [lef_size $built $cell] ne $size} {
        error "kit_compare: $lef gives $cell [join $size { x }] um but $built gives\
            [join [lef_size $built $cell] { x }] um, so run make views first"
    }
    return $size
}

# Return the leakage power in W that a Liberty file gives a cell in the
# state named by a when string such as "!A&B"
proc kit_compare::liberty_leakage {path cell when} {
    set text [read_text $path "Liberty for $cell"]
    if {![regexp {leakage_power_unit\s*:\s*"([0-9.]+)\s*([pnum]?)W"} $text -> count prefix]} {
        error "kit_compare: $path gives no leakage_power_unit"
    }
    set scale [expr {$count * [dict get {p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1} $prefix]}]

    # Cut out the cell's group, up to the next cell
    regsub -all {[][{}()*+?.\\^$|]} $cell {\\&} name
    set pattern [string map [list NAME $name] {\n\s*cell\s*\(\s*"?NAME"?\s*\)\s*\{}]
    if {![regexp -indices $pattern $text start]} {
        error "kit_compare: $path has no cell $cell"
    }
    set body [string range $text [lindex $start 1] end]
    if {[regexp -indices {\n\s*cell\s*\(} $body next]} {
        set body [string range $body 0 [lindex $next 0]]
    }

    # Take the one leakage_power group of that state
    set values {}
    foreach {group fields} [regexp -all -inline {leakage_power\s*\(\s*\)\s*\{([^{}]*)\}} $body] {
        if {[regexp {when\s*:\s*"([^"]*)"} $fields -> condition] && $condition eq $when} {
            if {![regexp {value\s*:\s*([^;\s]+)\s*;} $fields -> value]} {
                error "kit_compare: leakage of $cell when \"$when\" in $path has no value"
            }
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "kit_compare: $path gives $cell [llength $values] leakage figures when \"$when\", not one"
    }
    return [expr {[number [lindex $values 0] "leakage of $cell when \"$when\""] * $scale}]
}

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

# Return a state as Liberty writes it in a when string, such as "!A&B"
proc kit_compare::liberty_when {inputs state} {
    return [join [lmap {pin value} [state_values $inputs $state] {
        expr {$value ? $pin : "!$pin"}
    }] &]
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

# Page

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
    lappend out "The transient runs with rshunt at [plain $rshunt] ohm, as every simulation in\
        this project does. The leakage operating points raise it to [plain $leak_rshunt] ohm,\
        because a [plain $rshunt] ohm shunt from every node to ground draws about\
        [show [expr {1.8 / $rshunt * 1e12}]] pA at 1.8 V, as much as the kit's cells leak in\
        some states. No node of these static cells floats, so the operating points need no\
        shunt. They also lower gmin to [plain $leak_gmin] S from the default 1e-12 S, for\
        the same reason, and set abstol to [plain $leak_abstol] A so that currents far\
        below 1 pA converge." ""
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

# Main

proc kit_compare::usage {} {
    return "usage: tclsh benches/kit_compare.tcl ?--netlists DIR? ?--page FILE? ?--out DIR?"
}

proc kit_compare::extract {cells} {
    if {[auto_execok signoff] eq ""} {
        error "kit_compare: signoff is not on the PATH"
    }
    say "extracting [join $cells {, }]"
    if {[catch {exec signoff extract signoff/at12t.toml {*}$cells 2>@1} output]} {
        error "kit_compare: signoff extract failed:\n$output"
    }
    foreach cell $cells {
        if {![string match "*wrote build/extracted/$cell.spice*" $output]} {
            error "kit_compare: signoff extract did not write $cell:\n$output"
        }
    }
    return build/extracted
}

# Write a copy of a sign-off configuration that extracts without wire
# resistance; its one parasitics line must say rc
proc kit_compare::dc_config {config out} {
    set lines [split [read_text $config "configuration"] \n]
    set found [lsearch -all -regexp $lines {^\s*parasitics\s*=}]
    if {[llength $found] != 1 || ![regexp {^\s*parasitics\s*=\s*"rc"\s*(#.*)?$} [lindex $lines $found]]} {
        error "kit_compare: $config needs one line parasitics = \"rc\", which the copy without wire resistance replaces"
    }
    lset lines $found {parasitics = "c"}
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel "# [file tail $config] without wire resistance, for leakage operating points"
    puts $channel "# generated by benches/kit_compare.tcl from $config"
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $out
}

# Extract cells without wire resistance into a folder, each renamed
# CELL_dc in CELL_dc.spice there; returns the folder
proc kit_compare::extract_dc {config cells folder} {
    if {[auto_execok signoff] eq ""} {
        error "kit_compare: signoff is not on the PATH"
    }
    say "extracting [join $cells {, }] without wire resistance"
    file delete -force $folder
    set raw [file join $folder raw]
    set copy [dc_config $config [file join $folder dc.toml]]
    if {[catch {exec signoff extract $copy {*}$cells --to $raw 2>@1} output]} {
        error "kit_compare: signoff extract without wire resistance failed:\n$output"
    }
    foreach cell $cells {
        set path [file join $raw $cell.spice]
        if {![file isfile $path]} {
            error "kit_compare: signoff extract wrote no $cell.spice in $raw:\n$output"
        }
        renamed $path $cell ${cell}_dc [file join $folder ${cell}_dc.spice]
    }
    return $folder
}

# Copy a netlist with one cell renamed on its .subckt and .ends lines; the
# name must appear on one .subckt line
proc kit_compare::renamed {path cell name out} {
    set text [read_text $path "netlist of $cell"]
    set count 0
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first in {.subckt .ends} && [string equal -nocase [lindex $words 1] $cell]} {
            if {$first eq ".subckt"} {incr count}
            set line [regsub -nocase "^(\\s*\\S+\\s+)$cell\\y" $line "\\1$name"]
        }
        lappend lines $line
    }
    if {$count != 1} {
        error "kit_compare: $path has $count .subckt $cell lines, not one"
    }
    set channel [open $out w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $out
}

# Write stages of a kit gate in series, A to X, as one cell with the
# gate's own ports
proc kit_compare::chain_netlist {gate path stages name out} {
    set ports [subckt_ports $path $gate]
    if {$ports ne {A VGND VNB VPB VPWR X}} {
        error "kit_compare: $gate has ports '$ports', not A VGND VNB VPB VPWR X"
    }
    if {![string is integer -strict $stages] || $stages < 1} {
        error "kit_compare: a chain needs a whole number of stages, not '$stages'"
    }
    set lines [list "* $stages $gate in series, A to X" \
        "* generated by benches/kit_compare.tcl from [file tail $path]" \
        ".include [file normalize $path]" "" \
        ".subckt $name A VGND VNB VPB VPWR X"]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set from [expr {$stage == 1 ? "A" : "n[expr {$stage - 1}]"}]
        set to [expr {$stage == $stages ? "X" : "n$stage"}]
        lappend lines "x$stage $from VGND VNB VPB VPWR $to $gate"
    }
    lappend lines ".ends $name"
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    return $out
}

# Return {ours kit}, the delay cell and the chain of the kit's gates as
# the deck takes them. netlists holds both extracted cells, dc the delay
# cell without wire resistance, and the chain is written into folder.
proc kit_compare::delay_cells {netlists dc folder} {
    variable delay
    set cell [dict get $delay cell]
    set gate [dict get $delay gate]
    set chain [dict get $delay chain]
    set path [chain_netlist $gate [file join $netlists $gate.spice] [dict get $delay stages] \
        $chain [file join $folder $chain.spice]]
    set function [dict get $delay function]
    return [dict create \
        ours [dict merge $function [dict create name $cell netlist [file join $netlists $cell.spice] \
            dc_name ${cell}_dc dc_netlist [file join $dc ${cell}_dc.spice]]] \
        kit [dict merge $function [dict create name $chain netlist $path output X]]]
}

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

proc kit_compare::main {arguments} {
    variable root
    variable started
    variable libraries
    variable functions
    variable corners
    variable liberty
    variable ngspice
    variable delay
    variable parallel

    set netlists ""
    set page_path doc/kit_comparison.rst
    set out build/compare
    foreach {option value} $arguments {
        switch -- $option {
            --netlists {set netlists $value}
            --page {set page_path $value}
            --out {set out $value}
            default {error "kit_compare: unknown option '$option'\n[usage]"}
        }
        if {$value eq ""} {
            error "kit_compare: $option needs a value\n[usage]"
        }
    }
    cd $root
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "kit_compare: $name is not set"
        }
    }
    set pdk [file join $::env(PDK_ROOT) $::env(PDK)]
    set models [file join $pdk libs.tech combined sky130.lib.spice]
    if {![file isfile $models]} {
        error "kit_compare: no models at $models"
    }

    # Gather cells and views
    set names {}
    dict for {base function} $functions {
        dict for {library setting} $libraries {
            lappend names [dict get $setting prefix]$base
        }
    }
    lappend names [dict get $delay cell] [dict get $delay gate]
    if {$netlists eq ""} {
        set netlists [extract $names]
        set source "written by ``signoff extract signoff/at12t.toml`` in this run"
    } else {
        say "taking netlists from $netlists"
        set source "given with --netlists"
    }
    set ours [lsearch -all -inline -glob $names [dict get $libraries at12t prefix]*]
    set dc_folder [extract_dc signoff/at12t.toml $ours [file join $out dc]]
    set pairs {}
    set cells {}
    dict for {base function} $functions {
        set pair {}
        foreach {side library} {ours at12t kit kit} {
            set name [dict get $libraries $library prefix]$base
            set lef [string map [list {{cell}} $name {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} $::env(PDK)] \
                [dict get $libraries $library lef]]
            if {$library eq "at12t"} {
                set size [checked_size $lef [file join build lef $name.lef] $name]
            } else {
                set size [lef_size $lef $name]
            }
            set netlist [file join $netlists $name.spice]
            set own $function
            if {$library eq "at12t"} {
                dict set own dc_name ${name}_dc
                dict set own dc_netlist [file join $dc_folder ${name}_dc.spice]
            }
            set cell [dict merge $own [dict create name $name netlist $netlist \
                size $size area [expr {[lindex $size 0] * [lindex $size 1]}] \
                models [device_models $netlist]]]
            subckt_ports $netlist $name
            dict set pair $side $cell
            lappend cells $cell
        }
        lappend pairs $pair
    }

    # Gather the delay cell and the chain
    set delay_folder [file join $out delay]
    file delete -force $delay_folder
    set delay_pair [delay_cells $netlists $dc_folder $delay_folder]
    set cell [dict get $delay cell]
    set gate [dict get $delay gate]
    set size [checked_size [string map [list {{cell}} $cell] [dict get $libraries at12t lef]] \
        [file join build lef $cell.lef] $cell]
    dict set delay_pair ours size $size
    dict set delay_pair ours area [expr {[lindex $size 0] * [lindex $size 1]}]
    set kit_lef [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} $::env(PDK)] [dict get $libraries kit lef]]
    set size [lef_size $kit_lef $gate]
    dict set delay_pair kit gate_size $size
    dict set delay_pair kit area [expr {[dict get $delay stages] * [lindex $size 0] * [lindex $size 1]}]

    # Read the kit's own Liberty figure
    set base [dict get $liberty base]
    set inputs [dict get $functions $base inputs]
    set state [dict get $liberty state]
    set path [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} $::env(PDK)] [dict get $liberty path]]
    set quote [dict create corner [dict get $liberty corner] \
        cell [dict get $libraries kit prefix]$base inputs $inputs state $state file [file tail $path]]
    dict set quote power [liberty_leakage $path [dict get $quote cell] [liberty_when $inputs $state]]
    say "read [dict get $quote cell] leakage from $path"

    # Write one deck a corner, and one for each side of the delay
    # comparison, whose cycle is far longer; the delay cell's goes first
    # because it runs longest
    set corner [dict get $delay corner]
    set condition [dict merge [dict get $corners $corner] [dict create name $corner lib $models]]
    set runs [list delay/ours [list $condition [list [dict get $delay_pair ours]] [delay_cycle]] \
        delay/kit [list $condition [list [dict get $delay_pair kit]] [delay_cycle]]]
    dict for {corner condition} $corners {
        lappend runs $corner [list [dict merge $condition [dict create name $corner lib $models]] $cells ""]
    }
    set jobs {}
    set decks {}
    foreach {name run} $runs {
        set folder [file join $out $name]
        file delete -force $folder
        file mkdir $folder
        set deck [deck {*}$run]
        set path [file join $folder compare.spice]
        set channel [open $path w]
        puts -nonewline $channel [dict get $deck text]
        close $channel
        dict set decks $name $deck
        lappend jobs $name $path [file join $folder ngspice.log]
        say "wrote $path, [llength [dict get $deck instances]] instances and [llength [dict get $deck keys]] results"
    }

    say "running ngspice on [join [dict keys $decks] {, }], $parallel at once"
    set outputs [run_decks $jobs]
    say "ngspice finished"
    set results {}
    set delay_figures {}
    foreach {name run} $runs {
        set deck [dict get $decks $name]
        set vdd [dict get [lindex $run 0] vdd]
        if {[catch {
            set values [parse [dict get $outputs $name] [dict get $deck keys]]
            set figures [corner_figures $values [dict get $deck instances] $vdd]
            if {[string match delay/* $name]} {
                set instance [lindex [dict get $deck instances] 0]
                set own [dict get $figures [dict get $instance cell]]
                dict set own energy [internal_energy [dict get $own arcs A] [dict get $own leakage] $instance $vdd]
                dict set delay_figures [file tail $name] $own
            } else {
                dict set results $name $figures
            }
        } message]} {
            error "$message\nsee [file join $out $name] for the deck, its log and ngspice.err"
        }
        say "$name: every result read and checked"
    }

    # Write the page
    lassign [git_commit $page_path] commit dirty
    set version [lindex [regexp -inline {ngspice-\S+} [exec $ngspice -v 2>@1]] 0]
    if {$version eq ""} {
        error "kit_compare: $ngspice -v names no version"
    }
    set run [dict create \
        command "tclsh benches/kit_compare.tcl[expr {[llength $arguments] ? " [join $arguments]" : ""}]" \
        commit $commit dirty $dirty \
        simulator "$version, one thread a run, $parallel runs at once" \
        models "libs.tech/combined/sky130.lib.spice of $::env(PDK)" \
        netlists "[file join $netlists CELL.spice], $source; for leakage [file join $out dc CELL_dc.spice], written by ``signoff extract`` without wire resistance; the chain of [dict get $delay gate] in [file join $delay_folder [dict get $delay chain].spice]" \
        time [format "%.0f s" [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]] \
        folders [join [lmap name [dict keys $decks] {string cat $out/$name}] ", "]]
    set text [page $pairs $results $run $quote [dict create \
        corner [dict get $delay corner] stages [dict get $delay stages] gate [dict get $delay gate] \
        ours [dict get $delay_pair ours] kit [dict get $delay_pair kit] figures $delay_figures]]
    set channel [open $page_path w]
    puts -nonewline $channel $text
    close $channel
    say "wrote $page_path"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq $kit_compare::script} {
    if {[catch {kit_compare::main $::argv} message]} {
        puts stderr $message
        kit_compare::say "failed"
        exit 1
    }
    kit_compare::say "done"
    exit 0
}
