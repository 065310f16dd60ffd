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
    variable even 0.05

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
    if {![file isfile $path]} {
        error "kit_compare: $what $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "kit_compare: $what $path is empty"
    }
    return $text
}

proc kit_compare::subckt_ports {path cell} {
    set text [read_text $path "netlist of $cell"]

    # Join continuation lines before reading the .subckt card
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"
                && [string equal -nocase [lindex $words 1] $cell]} {
            set ports [lrange $words 2 end]
            if {![llength $ports]} {
                error "kit_compare: $cell in $path has no ports"
            }
            return $ports
        }
    }
    error "kit_compare: $path holds no .subckt $cell"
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
    set text [read_text $path "LEF for $cell"]
    if {![regexp -line -indices "^\\s*MACRO\\s+[string map {. \\.} $cell]\\s*\$" $text start]} {
        error "kit_compare: $path has no MACRO $cell"
    }
    if {![regexp -line -indices -start [lindex $start 1] "^\\s*END\\s+[string map {. \\.} $cell]\\s*\$" $text end]} {
        error "kit_compare: MACRO $cell in $path has no END"
    }
    set body [string range $text [lindex $start 1] [lindex $end 0]]
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]} {
        error "kit_compare: MACRO $cell in $path has no SIZE"
    }
    return [list [number $width "width of $cell"] [number $height "height of $cell"]]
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

proc kit_compare::input_wave {vdd} {
    variable first_edge
    variable half_period
    variable ramp
    set fall [expr {$first_edge + $half_period}]
    set points [list 0 0 $first_edge 0 [expr {$first_edge + $ramp}] $vdd \
        $fall $vdd [expr {$fall + $ramp}] 0]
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
# that cell's leakage states.
proc kit_compare::deck {corner cells} {
    variable load
    variable first_edge
    variable half_period
    variable lead
    variable step
    variable rshunt
    variable leak_rshunt
    variable leak_gmin
    variable leak_abstol

    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set stop [expr {$first_edge + 2 * $half_period}]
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
                    lappend lines "v$node $node 0 [input_wave $vdd]"
                } else {
                    lappend lines "v$node $node 0 dc [si [expr {[dict get $cell side] * $vdd}]]"
                }
            }
            set output ${prefix}_[string tolower [dict get $cell output]]
            dict set connections [dict get $cell output] $output
            lappend lines [instance_line x$prefix $name $ports $connections]
            lappend lines "c$prefix $output 0 [si $load]" ""
            lappend instances [dict create prefix $prefix cell $name arc $arc \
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
    set fall_edge [expr {$first_edge + $half_period}]
    set windows [list \
        before_rise [expr {$first_edge - $lead}] \
        before_fall [expr {$fall_edge - $lead}] \
        end [expr {$fall_edge + $half_period - $lead}]]
    lappend lines ".control" "set num_threads=1" "tran [si $step] [si $stop]"
    set keys {}
    set echoes {}
    foreach instance $instances {
        set prefix [dict get $instance prefix]
        set in [dict get $instance in]
        set out [dict get $instance out]
        set measures [list \
            in_rise "when v($in)=[si $half] rise=1" \
            in_fall "when v($in)=[si $half] fall=1" \
            out_rise "when v($out)=[si $half] rise=1" \
            out_fall "when v($out)=[si $half] fall=1"]
        foreach {label time} $windows {
            lappend measures $label "find v($out) at=[si $time]"
        }
        lappend measures \
            q_rise "integ i(v$in) from=[si [dict get $windows before_rise]] to=[si [dict get $windows before_fall]]" \
            q_fall "integ i(v$in) from=[si [dict get $windows before_fall]] to=[si [dict get $windows end]]" \
            q_supply "integ i(v${prefix}_vpwr) from=[si [dict get $windows before_rise]] to=[si [dict get $windows end]]"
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

# Run each {name deck log} at once and return name -> output
proc kit_compare::run_decks {jobs} {
    variable ngspice
    set spice::ngspice $ngspice
    return [spice::run_decks kit_compare $jobs [expr {[llength $jobs] / 3}]]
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
    variable first_edge
    variable half_period
    variable load
    set prefix [dict get $instance prefix]
    set cell "[dict get $instance cell] through [dict get $instance arc]"
    set invert [expr {[dict get $instance sense] eq "invert"}]
    set stop [expr {$first_edge + 2 * $half_period}]

    level_check $values $prefix $cell before_rise $vdd $invert
    level_check $values $prefix $cell before_fall $vdd [expr {!$invert}]
    level_check $values $prefix $cell end $vdd $invert

    set windows [dict create \
        rise [list $first_edge [expr {$first_edge + $half_period}]] \
        fall [list [expr {$first_edge + $half_period}] $stop]]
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
    if {$energy < 0.98 * $load_energy} {
        error [format "kit_compare: %s draws %.4g fJ from VPWR in a cycle, less than the load's %.4g fJ" \
            $cell [expr {$energy * 1e15}] [expr {$load_energy * 1e15}]]
    }
    dict set figures energy $energy
    dict set figures energy_less_load [expr {$energy - $load_energy}]
    return $figures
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

proc kit_compare::page {pairs results run quote} {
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

    # Read the kit's own Liberty figure
    set base [dict get $liberty base]
    set inputs [dict get $functions $base inputs]
    set state [dict get $liberty state]
    set path [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} $::env(PDK)] [dict get $liberty path]]
    set quote [dict create corner [dict get $liberty corner] \
        cell [dict get $libraries kit prefix]$base inputs $inputs state $state file [file tail $path]]
    dict set quote power [liberty_leakage $path [dict get $quote cell] [liberty_when $inputs $state]]
    say "read [dict get $quote cell] leakage from $path"

    # Write one deck a corner
    set jobs {}
    set decks {}
    dict for {corner condition} $corners {
        set folder [file join $out $corner]
        file delete -force $folder
        file mkdir $folder
        set deck [deck [dict merge $condition [dict create name $corner lib $models]] $cells]
        set path [file join $folder compare.spice]
        set channel [open $path w]
        puts -nonewline $channel [dict get $deck text]
        close $channel
        dict set decks $corner $deck
        lappend jobs $corner $path [file join $folder ngspice.log]
        say "wrote $path, [llength [dict get $deck instances]] instances and [llength [dict get $deck keys]] results"
    }

    say "running ngspice on [join [dict keys $corners] { and }] at once"
    set outputs [run_decks $jobs]
    say "ngspice finished"
    set results {}
    dict for {corner deck} $decks {
        if {[catch {parse [dict get $outputs $corner] [dict get $deck keys]} values]} {
            error "$values\nsee [file join $out $corner] for the deck, its log and ngspice.err"
        }
        dict set results $corner [corner_figures $values [dict get $deck instances] \
            [dict get $corners $corner vdd]]
        say "$corner: every result read and checked"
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
        simulator "$version, one thread a run, both corners at once" \
        models "libs.tech/combined/sky130.lib.spice of $::env(PDK)" \
        netlists "[file join $netlists CELL.spice], $source; for leakage [file join $out dc CELL_dc.spice], written by ``signoff extract`` without wire resistance" \
        time [format "%.0f s" [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]] \
        folders [join [lmap corner [dict keys $corners] {string cat $out/$corner}] ", "]]
    set text [page $pairs $results $run $quote]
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
