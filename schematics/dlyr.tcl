# Delay cell schematic template

namespace eval at12t::dlyr {
    # Fixed devices: model, W, L (um). Every delay cell of the family
    # keeps these; only Mn2 changes.
    variable devices {
        Mp1 {model pfet_01v8     w 1.00 l 0.15 d S1  g A   s VPWR b VPB}
        Mn3 {model nfet_01v8_lvt w 2.00 l 0.15 d S1  g S1  s N3   b VNB}
        Mn1 {model nfet_01v8     w 1.00 l 0.15 d N2  g A   s VGND b VNB}
        Mp3 {model pfet_01v8     w 2.00 l 0.15 d P23 g S1  s VPWR b VPB}
        Mp2 {model pfet_01v8     w 2.00 l 0.15 d S2  g S2  s P23  b VPB}
        Mn4 {model nfet_01v8     w 0.42 l 0.15 d S2  g S1  s VGND b VNB}
        Mp4 {model pfet_01v8     w 1.00 l 0.15 d P45 g P45 s VPWR b VPB}
        Mp5 {model pfet_01v8     w 1.00 l 0.15 d S3  g S2  s P45  b VPB}
        Mn5 {model nfet_01v8_lvt w 1.50 l 0.15 d S3  g S2  s N56  b VNB}
        Mn6 {model nfet_01v8     w 1.50 l 0.15 d N56 g A   s VGND b VNB}
        Mp6 {model pfet_01v8     w 1.50 l 0.15 d S3  g A   s VPWR b VPB}
        Mpo {model pfet_01v8     w 1.00 l 0.15 d Y   g S3  s VPWR b VPB}
        Mno {model nfet_01v8     w 1.00 l 0.15 d Y   g S3  s VGND b VNB}
    }

    # Mn2, the resistor, and the reset devices on its joints
    variable resistor {model nfet_01v8_lvt w 0.61}
    variable reset {model pfet_01v8 w 0.42 l 0.15}

    # Segment rule. Mn2 keeps one segment count from segment_count x
    # segment_min up to the longest length, so the delay has no step over
    # the calibrated range. Shorter cells draw as many minimum segments as fit.
    variable segment_count 4
    variable segment_min 0.15
    variable segment_max 2.5
    variable grid 0.005

    # Junction stand-in for the schematic benches: contacted diffusion
    # 0.29 um long beside each gate
    variable diffusion 0.29
}

# Return Mn2's segment lengths (um) for a total length L (um), on the grid
proc at12t::dlyr::segments {length {count ""}} {
    variable segment_count
    variable segment_min
    variable segment_max
    variable grid
    if {![string is double -strict $length]} {
        error "dlyr: length '$length' is not a number"
    }
    if {$count eq ""} {
        set count $segment_count
    }
    set steps [expr {round($length / $grid)}]
    set least [expr {round($segment_min / $grid)}]
    if {$steps < $least} {
        error "dlyr: length $length um is below $segment_min um"
    }
    set count [expr {min($count, $steps / $least)}]
    if {$steps > $count * round($segment_max / $grid)} {
        error "dlyr: length $length um needs segments over $segment_max um in $count segments"
    }

    # Split into whole grid steps, the longer segments first
    set base [expr {$steps / $count}]
    set extra [expr {$steps % $count}]
    set lengths {}
    for {set index 0} {$index < $count} {incr index} {
        lappend lengths [format %.3f [expr {($base + ($index < $extra)) * $grid}]]
    }
    return $lengths
}

# Return the subcircuit text of a delay cell. Options:
#   -name N        subcircuit name
#   -segments S    Mn2 segment lengths, overriding the rule
#   -junctions 1   add drain and source areas for the schematic benches
#   -wiring C      add C farads from each internal node to VGND
#   -override D    device -> {key value ...} changes, for sizing studies
proc at12t::dlyr::netlist {length args} {
    variable devices
    variable resistor
    variable reset
    variable diffusion
    set options [dict merge {-name "" -segments "" -junctions 0 -wiring 0 -override {}} $args]
    set name [dict get $options -name]
    if {$name eq ""} {
        set name at12t_dlyr
    }
    set lengths [dict get $options -segments]
    if {![llength $lengths]} {
        set lengths [segments $length]
    }
    set table $devices
    dict for {device change} [dict get $options -override] {
        if {$device eq "Mn2"} {
            set resistor [dict merge $resistor $change]
        } elseif {$device eq "reset"} {
            set reset [dict merge $reset $change]
        } elseif {[dict exists $table $device]} {
            dict set table $device [dict merge [dict get $table $device] $change]
        } else {
            error "dlyr: no device $device to change"
        }
    }

    # Mn2 segments from N3 down to N2, a reset on each end and joint
    set count [llength $lengths]
    set joints [list N3]
    for {set index 1} {$index < $count} {incr index} {
        lappend joints J$index
    }
    lappend joints N2
    for {set index 0} {$index < $count} {incr index} {
        dict set table Mn2_[expr {$index + 1}] [dict merge $resistor [list \
            l [lindex $lengths $index] d [lindex $joints $index] g VPWR \
            s [lindex $joints [expr {$index + 1}]] b VNB]]
    }
    set index 0
    foreach joint $joints {
        dict set table Mr$index [dict merge $reset [list d $joint g A s VPWR b VPB]]
        incr index
    }

    # Write the cards
    set lines [list ".subckt $name A Y VPWR VGND VPB VNB"]
    dict for {device values} $table {
        set card [format "X%s %s %s %s %s sky130_fd_pr__%s w=%s l=%s" [string toupper $device] \
            [dict get $values d] [dict get $values g] [dict get $values s] [dict get $values b] \
            [dict get $values model] [dict get $values w] [dict get $values l]]
        if {[dict get $options -junctions]} {
            set w [dict get $values w]
            set area [format %.4g [expr {$w * $diffusion}]]
            set perimeter [format %.4g [expr {2 * ($w + $diffusion)}]]
            append card " ad=$area as=$area pd=$perimeter ps=$perimeter"
        }
        lappend lines $card
    }
    set wiring [dict get $options -wiring]
    if {$wiring > 0} {
        set nodes [lsort -unique [concat S1 S2 S3 P23 P45 N56 $joints]]
        foreach node $nodes {
            lappend lines "CW$node $node VGND $wiring"
        }
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}
