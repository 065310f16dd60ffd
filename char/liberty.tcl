# at12t Liberty writer

namespace eval char {
    variable pg_pins {
        VPWR {pg_type primary_power bias VPB}
        VGND {pg_type primary_ground bias VNB}
        VPB {pg_type nwell}
        VNB {pg_type pwell}
    }
}

# Return the name of a table template, which gives its grid as slews by
# loads: at12t_delay_10x8
proc char::template {kind} {
    variable slews
    variable loads
    return at12t_${kind}_[llength $slews]x[llength $loads]
}

proc char::value {number} {
    return [format %.6f $number]
}

proc char::index_line {name values} {
    return "$name (\"[join [lmap value $values {value $value}] {, }]\");"
}

# Lines of one table group; figure picks delay (0), slew (1) or energy (2)
proc char::table_lines {group template rows figure scale indent} {
    variable slews
    variable loads
    set pad [string repeat " " $indent]
    lappend lines "$pad$group (\"$template\") \{" \
        "$pad    [index_line index_1 $slews]" \
        "$pad    [index_line index_2 $loads]"
    set texts {}
    foreach row $rows {
        lappend texts "\"[join [lmap point $row {value [expr {[lindex $point $figure] * $scale}]}] {, }]\""
    }
    lappend lines "$pad    values ([join $texts ", \\\n$pad        "]);" "$pad\}"
    return $lines
}

proc char::pg_lines {indent} {
    variable pg_pins
    set pad [string repeat " " $indent]
    set lines {}
    dict for {pin properties} $pg_pins {
        lappend lines "${pad}pg_pin (\"$pin\") \{" \
            "$pad    pg_type : \"[dict get $properties pg_type]\";" \
            "$pad    voltage_name : \"$pin\";"
        if {[dict exists $properties bias]} {
            lappend lines "$pad    related_bias_pin : \"[dict get $properties bias]\";"
        } else {
            lappend lines "$pad    physical_connection : \"device_layer\";"
        }
        lappend lines "$pad\}"
    }
    return $lines
}

# Return the mean of a list of numbers
proc char::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc char::cell_lines {name cell area tables} {
    set delay_template [template delay]
    set energy_template [template energy]
    variable loads
    variable slews
    set leakages [dict get $tables leakage]
    lappend lines "    cell (\"$name\") \{" \
        "        area : [format %.4f $area];" \
        "        cell_footprint : \"[dict get $cell footprint]\";" \
        "        cell_leakage_power : [value [expr {[mean [dict values $leakages]] * 1e12}]];"
    if {[dict exists $cell physical]} {
        lappend lines "        dont_touch : true;" "        dont_use : true;"
    } elseif {[dict exists $cell dont_use]} {
        lappend lines "        dont_use : true;"
    }
    if {![dict exists $cell physical]} {
        dict for {when power} $leakages {
            lappend lines "        leakage_power () \{" \
                "            when : \"$when\";" \
                "            value : [value [expr {$power * 1e12}]];" \
                "        \}"
        }
    }
    lappend lines {*}[pg_lines 8]
    if {[dict exists $cell physical]} {
        lappend lines "    \}"
        return $lines
    }

    # Inputs
    foreach pin [dict get $cell inputs] {
        lassign [dict get $tables capacitance $pin] rise fall
        lappend lines "        pin (\"$pin\") \{" \
            "            direction : \"input\";" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";" \
            "            capacitance : [value [expr {($rise + $fall) / 2.0 * 1e12}]];" \
            "            rise_capacitance : [value [expr {$rise * 1e12}]];" \
            "            fall_capacitance : [value [expr {$fall * 1e12}]];" \
            "            max_transition : [value [lindex $slews end]];" \
            "        \}"
    }

    # Output, with a timing and an energy group for each input
    set output [dict get $cell output]
    lappend lines "        pin (\"$output\") \{" \
        "            direction : \"output\";" \
        "            function : \"[dict get $cell function]\";" \
        "            related_power_pin : \"VPWR\";" \
        "            related_ground_pin : \"VGND\";" \
        "            max_capacitance : [value [lindex $loads end]];"
    dict for {pin arc} [dict get $tables arcs] {
        lappend lines "            timing () \{" \
            "                related_pin : \"$pin\";" \
            "                timing_sense : \"[dict get $arc sense]\";" \
            "                timing_type : \"combinational\";"
        lappend lines {*}[table_lines cell_rise $delay_template [dict get $arc rise] 0 1 16]
        lappend lines {*}[table_lines rise_transition $delay_template [dict get $arc rise] 1 1 16]
        lappend lines {*}[table_lines cell_fall $delay_template [dict get $arc fall] 0 1 16]
        lappend lines {*}[table_lines fall_transition $delay_template [dict get $arc fall] 1 1 16]
        lappend lines "            \}"
    }
    dict for {pin arc} [dict get $tables arcs] {
        lappend lines "            internal_power () \{" \
            "                related_pin : \"$pin\";"
        lappend lines {*}[table_lines rise_power $energy_template [dict get $arc rise] 2 1e12 16]
        lappend lines {*}[table_lines fall_power $energy_template [dict get $arc fall] 2 1e12 16]
        lappend lines "            \}"
    }
    lappend lines "        \}" "    \}"
    return $lines
}

# Return a whole Liberty file. cells holds name -> {cell area tables}.
proc char::liberty {corner_name corner cells source} {
    set delay_template [template delay]
    set energy_template [template energy]
    variable slews
    variable loads
    variable delay_share
    variable slew_low
    variable slew_high
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set delay_pct [format %g [expr {100 * $delay_share}]]
    set low_pct [format %g [expr {100 * $slew_low}]]
    set high_pct [format %g [expr {100 * $slew_high}]]

    lappend lines "/* Generated by char/run.tcl (make lib) from $source." \
        "   Edit the characteriser and run it again rather than editing this file. */" \
        "library (\"at12t_$corner_name\") \{" \
        "    technology (\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    leakage_power_unit : \"1pW\";" \
        "    capacitive_load_unit (1, \"pf\");" \
        "    nom_process : 1;" \
        "    nom_temperature : $temp;" \
        "    nom_voltage : $vdd;" \
        "    operating_conditions (\"$corner_name\") \{" \
        "        process : 1;" \
        "        temperature : $temp;" \
        "        voltage : $vdd;" \
        "    \}" \
        "    default_operating_conditions : \"$corner_name\";" \
        "    voltage_map (\"VPWR\", $vdd);" \
        "    voltage_map (\"VGND\", 0);" \
        "    voltage_map (\"VPB\", $vdd);" \
        "    voltage_map (\"VNB\", 0);"
    foreach edge {rise fall} {
        lappend lines "    input_threshold_pct_$edge : $delay_pct;" \
            "    output_threshold_pct_$edge : $delay_pct;" \
            "    slew_lower_threshold_pct_$edge : $low_pct;" \
            "    slew_upper_threshold_pct_$edge : $high_pct;"
    }
    lappend lines "    slew_derate_from_library : 1;" \
        "    default_cell_leakage_power : 0;" \
        "    default_fanout_load : 1;" \
        "    default_inout_pin_cap : 0;" \
        "    default_input_pin_cap : 0;" \
        "    default_output_pin_cap : 0;" \
        "    default_max_transition : [value [lindex $slews end]];" \
        "    lu_table_template (\"$delay_template\") \{" \
        "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        [index_line index_1 $slews]" \
        "        [index_line index_2 $loads]" \
        "    \}" \
        "    power_lut_template (\"$energy_template\") \{" \
        "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        [index_line index_1 $slews]" \
        "        [index_line index_2 $loads]" \
        "    \}"
    dict for {name entry} $cells {
        lassign $entry cell area tables
        lappend lines {*}[cell_lines $name $cell $area $tables]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}
