# at12t delay cell generator

source [file join [file dirname [file dirname [file normalize [info script]]]] schematics dlyr.tcl]

# dlyr_m at the drawn length whose extracted rise at tt, with wire
# resistance, lies nearest 2.0 ns
at12t::register at12t_dlyr_m {at12t::dlyr 4.52 at12t_dlyr_m}

namespace eval at12t::dlyr {
    # Mn2 is drawn in at most two rows of this many segments
    variable row_segments 2

    # folders of the library's own views, committed and built
    variable library_folders {
        lef lib schematics verilog calibration
        build/gds build/lef build/schematics build/lib build/verilog build/extracted
    }
}

# Return name -> file for every file in the library's folders, the name
# being the file's name up to its first dot, in lower case so that a name
# that differs only in case counts too
proc at12t::dlyr::library_files {} {
    variable library_folders
    set files [dict create at12t_site lef/at12t_site.lef]
    foreach folder $library_folders {
        foreach path [lsort [glob -nocomplain -directory [file join $::at12t_root $folder] *]] {
            set tail [file tail $path]
            set stem [string tolower [lindex [split $tail .] 0]]
            if {![dict exists $files $stem]} {
                dict set files $stem [file join $folder $tail]
            }
        }
    }
    return $files
}

# Check a length as typed and return it on the grid; draws nothing. The
# limits are judged before rounding, so 0.1499 is refused rather than drawn
# at 0.15 um.
proc at12t::dlyr::length {length} {
    variable grid
    variable segment_min
    variable segment_count
    variable segment_max
    variable row_segments
    set typed [string trim $length]
    if {$typed eq ""} {
        error "dlyr: the length is empty"
    }

    # read decimal notation only, because Tcl takes 010 as octal and 0x10
    # as hex; a decimal that overflows a double reads as Inf
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $typed]} {
        if {[regexp -nocase {^[-+]?(inf(inity)?|nan)$} $typed]} {
            error "dlyr: length '$typed' is not a finite number"
        }
        if {[string is double -strict $typed]} {
            error "dlyr: length '$typed' is not a decimal number"
        }
        error "dlyr: length '$length' is not a number"
    }
    scan $typed %f value
    if {abs($value) == Inf} {
        error "dlyr: length '$typed' is not a finite number"
    }

    # limits on the value as typed
    if {$value < $segment_min} {
        error "dlyr: length $typed um is below $segment_min um"
    }
    if {$segment_count > 2 * $row_segments} {
        error "dlyr: $segment_count segments do not fit in two rows of $row_segments"
    }
    set longest [expr {2 * $row_segments * $segment_max}]
    if {$value > $longest} {
        error [format "dlyr: length %s um does not fit in two rows; the longest is %.3f um" \
            $typed $longest]
    }
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Return the default cell name for a length: at12t_dlyr_5p025
proc at12t::dlyr::default_name {length} {
    return at12t_dlyr_[string map {. p} [format %.3f $length]]
}

# Return the schematic file of a cell, with a header naming its generator
proc at12t::dlyr::schematic {length name} {
    set lengths [segments $length]
    set header [list \
        "* $name schematic, written by cells/dlyr.tcl from the template schematics/dlyr.tcl" \
        "* Mn2 L = $length um in [llength $lengths] segments: [join $lengths {, }] um" \
        "* generated file: change the generator and draw the cell again (make views for the library's cells)"]
    return "[join $header \n]\n\n[netlist $length -name $name]"
}

# Draw a delay cell with Mn2 at length L (um) and keep its schematic;
# returns the cell's name
proc at12t::dlyr {length {name ""}} {
    set length [dlyr::length $length]
    if {$name eq ""} {
        set name [dlyr::default_name $length]
    }

    # refuse a name before anything is drawn
    if {![regexp {^at12t_[a-z0-9_]+$} $name]} {
        error "dlyr: cell name '$name' must start with at12t_ and use lower case, digits and _"
    }
    if {$name in [at12t::known_cells] && $name ne $at12t::building} {
        error "dlyr: $name is a library cell, which only the library's build draws; give the delay cell another name"
    }
    set files [dlyr::library_files]
    if {$name ne $at12t::building && [dict exists $files [string tolower $name]]} {
        error "dlyr: $name would share its file names with the library's [dict get $files [string tolower $name]]; give the delay cell another name"
    }

    # Magic keeps the first layout of a name and would widen it with the
    # second drawing, so a name is drawn once in a session. Note that
    # cellname list exists returns the name itself, not 1, for a cell it holds.
    set held [expr {[cellname list exists $name] ne "0" || [cellname list exists ${name}_draw] ne "0"}]
    if {$held || $name in $at12t::drawn} {
        error "dlyr: $name is already drawn in this Magic session; give the delay cell another name or draw it in a new run"
    }

    dlyr::draw $length $name
    dict set at12t::schematics $name [dlyr::schematic $length $name]
    return $name
}

# Drawing

namespace eval at12t::dlyr {
    # row heights (um): Mn2's two rows in the p-well half, and two rows of
    # reset devices in the n-well half. Every low-threshold device keeps
    # its implant 0.19 um from the cell's edge, so that a flipped
    # neighbour's lies 0.38 um away. Row A then starts 0.37 um above VGND,
    # and row B ends 0.35 um below the template's n-well edge.
    variable row_a 0.675
    variable row_b 1.555
    variable reset_low 2.81
    variable reset_high 3.50

    # horizontal poly straps over the string: Mn2's gates (VPWR) and the
    # resets' gates (A)
    variable strap_vpwr {1.955 2.105}
    variable strap_a {2.375 2.525}

    # least pitch of Mn2's contacts, so that a reset fits above each one
    variable pitch_min 0.94

    # Magic's rules keep a diffusion contact 0.055 um from a low-threshold
    # gate even inside a standard cell, where 0.05 um holds for the others
    variable lvt_gap 0.055
}

# Paint an mcon with its met1 pad; dir gives the long side of the pad
proc at12t::dlyr::mcon {x y {dir v}} {
    at12t::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$dir eq "v"} {
        at12t::rect met1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    } else {
        at12t::rect met1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
}

# Paint a met1 wire of 0.23 um between two points on one axis
proc at12t::dlyr::m1 {x1 y1 x2 y2} {
    if {$x1 == $x2} {
        at12t::rect met1 [expr {$x1 - 0.115}] $y1 [expr {$x1 + 0.115}] $y2
    } else {
        at12t::rect met1 $x1 [expr {$y1 - 0.115}] $x2 [expr {$y1 + 0.115}]
    }
}

# Paint a li1 wire of 0.17 um between two points on one axis
proc at12t::dlyr::li {x1 y1 x2 y2} {
    if {$x1 == $x2} {
        at12t::rect li1 [expr {$x1 - 0.085}] $y1 [expr {$x1 + 0.085}] $y2
    } else {
        at12t::rect li1 $x1 [expr {$y1 - 0.085}] $x2 [expr {$y1 + 0.085}]
    }
}

# Round a coordinate to the grid
proc at12t::dlyr::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Return the contact gap (um) that gives a segment of length l the pitch
# of at least pitch_min
proc at12t::dlyr::segment_gap {l} {
    variable pitch_min
    variable lvt_gap
    set gap [expr {($pitch_min - $l - 0.17) / 2.0}]
    set gap [expr {max($lvt_gap, ceil($gap / 0.005 - 1e-6) * 0.005)}]
    return [format %.3f $gap]
}

# Return the plan of Mn2's string from the bridge joint at x0: contact x
# per row (row A, lower, holds the first half and ends at N3; row B, upper,
# holds the rest and ends at N2) and its gates as {left right gap segment}.
# Both rows share their columns, so a segment one grid step shorter than
# the one beside it keeps the step on its left.
proc at12t::dlyr::plan_string {x0 lengths} {
    set count [llength $lengths]
    set in_a [expr {$count / 2}]
    set in_b [expr {$count - $in_a}]
    set plan [dict create in_a $in_a gates_a {} gates_b {}]
    set xs [list $x0]
    for {set k 0} {$k < $in_b} {incr k} {
        set pair {}
        if {$k < $in_a} {lappend pair a [expr {$in_a - $k}]}
        lappend pair b [expr {$in_a + $k + 1}]
        set pitch 0
        foreach {row segment} $pair {
            set l [lindex $lengths [expr {$segment - 1}]]
            set pitch [expr {max($pitch, $l + 2 * [segment_gap $l] + 0.17)}]
        }
        set right_x [snap [expr {[lindex $xs end] + $pitch}]]
        foreach {row segment} $pair {
            set l [lindex $lengths [expr {$segment - 1}]]
            set gap [segment_gap $l]
            set right [snap [expr {$right_x - 0.085 - $gap}]]
            dict lappend plan gates_$row [list [snap [expr {$right - $l}]] $right $gap $segment]
        }
        lappend xs $right_x
    }
    dict set plan x_a [lrange $xs 0 $in_a]
    dict set plan x_b $xs
    return $plan
}

# Draw a diffusion contact of a Mn2 row at x, as the generator would
proc at12t::dlyr::row_contact {x y w} {
    set half [expr {$w / 2.0}]
    at12t::rect ndiff [expr {$x - 0.125}] [expr {$y - $half}] [expr {$x + 0.125}] [expr {$y + $half}]
    at12t::rect ndiffc [expr {$x - 0.085}] [expr {$y - $half + 0.06}] [expr {$x + 0.085}] [expr {$y + $half - 0.06}]
    at12t::rect li1 [expr {$x - 0.085}] [expr {$y - $half - 0.02}] [expr {$x + 0.085}] [expr {$y + $half + 0.02}]
}

# Draw one segment of Mn2 from gate edge left to right, contacted at its
# right end. The generator centres a device on its own origin, so it can
# only draw a length of an even number of grid steps: an odd one is drawn
# one step long and its left edge is trimmed back to diffusion.
proc at12t::dlyr::draw_segment {column left right gap y w top} {
    set l [snap [expr {$right - $left}]]
    set steps [expr {round($l / 0.005)}]
    set drawn [expr {$steps % 2 ? $l + 0.005 : $l}]
    set centre [snap [expr {$right - $drawn / 2.0}]]
    at12t::device nfet_lvt $centre $y $w $drawn -drain open -gap $gap
    set half [expr {$w / 2.0}]
    if {$drawn != $l} {
        at12t::trim poly [snap [expr {$right - $drawn}]] [snap [expr {$y - $half - 0.13}]] $left $top
    }

    # diffusion of the full width from contact to contact, because an open
    # drain shortens the generator's diffusion on both sides
    at12t::rect ndiff $column [expr {$y - $half}] $left [expr {$y + $half}]
    at12t::rect ndiff $right [expr {$y - $half}] [snap [expr {$right + $gap + 0.21}]] [expr {$y + $half}]
}

# Draw Mn2's segments, the poly that joins the rows, and the strap that
# ties every gate to VPWR through a contact at x_vpwr
proc at12t::dlyr::draw_string {plan x_vpwr} {
    variable row_a
    variable row_b
    variable resistor
    variable strap_vpwr
    set w [dict get $resistor w]
    # a trimmed gate of row B stops short of the strap above it
    foreach row {a b} y [list $row_a $row_b] {
        set gates [dict get $plan gates_$row]
        if {![llength $gates]} continue
        row_contact [lindex [dict get $plan x_$row] 0] $y $w
        set top [expr {$row eq "a" ? $y + $w / 2.0 + 0.13 : [lindex $strap_vpwr 0]}]
        foreach gate $gates column [dict get $plan x_$row] {
            if {$gate eq ""} continue
            lassign $gate left right gap
            draw_segment $column $left $right $gap $y $w [snap $top]
        }
    }

    # join each gate of row A to the one above it across the gap
    set gates_b [dict get $plan gates_b]
    set index 0
    foreach gate_a [dict get $plan gates_a] {
        lassign $gate_a left_a right_a
        lassign [lindex $gates_b $index] left_b right_b
        at12t::rect poly [expr {max($left_a, $left_b)}] [expr {$row_a + $w / 2.0}] \
            [expr {min($right_a, $right_b)}] [expr {$row_b - $w / 2.0}]
        incr index
    }

    # strap row B's gates to the VPWR contact
    at12t::rect poly [lindex [dict get $plan x_b] 0] [lindex $strap_vpwr 0] $x_vpwr [lindex $strap_vpwr 1]
    at12t::poly_contact $x_vpwr 2.0 h {0.08 0.08}
    mcon $x_vpwr 2.0 h
    m1 $x_vpwr 2.0 $x_vpwr $at12t::height

    # bridge joint between the rows; with row A empty it is N3's stub
    set x0 [lindex [dict get $plan x_a] 0]
    li $x0 $row_a $x0 $row_b
}

# Place the resets over the string: a reset's drain sits on its joint's
# column, its gate on the A strap and its source on VPWR. Row B's joints
# reach the lower resets in li1, row A's the upper ones in met1. Returns
# the reset count and the x of their gates.
proc at12t::dlyr::draw_resets {plan} {
    variable row_a
    variable row_b
    variable reset_low
    variable reset_high
    variable reset
    variable strap_a
    set w [dict get $reset w]
    set l [dict get $reset l]
    set in_a [dict get $plan in_a]
    set xs_a [dict get $plan x_a]
    set xs_b [dict get $plan x_b]
    set gates {}
    set resets 0
    for {set k 0} {$k < [llength $xs_b]} {incr k} {
        set xb [lindex $xs_b $k]

        # lower reset for row B's joint
        at12t::device pfet [snap [expr {$xb + 0.21}]] $reset_low $w $l
        li $xb [expr {$row_b + 0.3}] $xb $reset_low
        incr resets
        set top [expr {$reset_low + 0.34}]
        set gate_x [list [snap [expr {$xb + 0.21}]]]
        set source_x [list [snap [expr {$xb + 0.42}]]]

        # upper reset for row A's joint, past the bridge
        if {$k > 0 && $k <= $in_a} {
            set xa [lindex $xs_a $k]
            at12t::device pfet [snap [expr {$xa + 0.21}]] $reset_high $w $l
            mcon $xa $row_a
            m1 $xa $row_a $xa $reset_high
            mcon $xa $reset_high
            incr resets
            set top [expr {$reset_high + 0.34}]
            lappend gate_x [snap [expr {$xa + 0.21}]]
            lappend source_x [snap [expr {$xa + 0.42}]]
        }

        # gate down to the A strap, sources up to the rail
        set gate_x [lsort -real $gate_x]
        at12t::rect poly [snap [expr {[lindex $gate_x 0] - 0.075}]] [lindex $strap_a 0] \
            [snap [expr {[lindex $gate_x end] + 0.075}]] $top
        set source_x [lsort -real $source_x]
        at12t::rect li1 [snap [expr {[lindex $source_x 0] - 0.085}]] [expr {$reset_low - 0.23}] \
            [snap [expr {[lindex $source_x end] + 0.085}]] $at12t::height
        lappend gates {*}$gate_x
    }
    return [list $resets [lsort -real $gates]]
}

# Return the smallest x at or past x that puts x + offset on an li1 track
proc at12t::dlyr::to_track {x offset} {
    set k [expr {ceil(($x + $offset - $at12t::track_x0) / $at12t::track_dx - 1e-6)}]
    return [snap [expr {$at12t::track_x0 + $k * $at12t::track_dx - $offset}]]
}

# Draw a delay cell with Mn2 at length (um) as cell name
proc at12t::dlyr::draw {length name} {
    variable row_a
    variable row_b
    variable strap_a
    set lengths [segments $length]

    # plan the string, then the fixed devices to its right; the string's
    # diffusion starts 0.37 um from the left edge, as it does above VGND,
    # so that its low-threshold implant keeps 0.19 um from the side
    set plan [plan_string 0.495 $lengths]
    set x_a [dict get $plan x_a]
    set x_b [dict get $plan x_b]
    set last [expr {max([lindex $x_a end], [lindex $x_b end])}]
    set x_vpwr [snap [expr {$last + 0.45}]]
    set X [to_track [expr {$x_vpwr + 0.64}] -0.1]
    set x1 [snap [expr {$X + 0.94}]]
    set x3 [snap [expr {$x1 + 1.59}]]
    set x2 [snap [expr {$x3 + 0.21}]]
    set x7 [snap [expr {$x2 + 1.48}]]
    set x8 [to_track [expr {$x7 + 1.38}] 0.42]
    set x6 [snap [expr {$x8 + 0.94}]]
    set x5 [snap [expr {$x6 + 0.84}]]
    set right [expr {max($x5 + 0.545, $x6 + 0.965) + 0.135}]
    set sites [expr {int(ceil($right / $at12t::site_width - 1e-6))}]

    at12t::begin $name $sites {A Y VPWR VGND VPB VNB}
    draw_string $plan $x_vpwr
    lassign [draw_resets $plan] resets reset_gates

    # N3 leaves in met1 at row A's height, N2 in li1 at row B's
    set x_n3 [lindex $x_a end]
    if {[dict get $plan in_a] == 0} {mcon $x_n3 $row_a}
    m1 [expr {$x_n3 - 0.115}] $row_a [expr {$x1 + 0.545}] $row_a
    mcon [snap [expr {$x1 + 0.43}]] $row_a
    li [lindex $x_b end] $row_b $X $row_b

    # A strap from the resets to Mn1 and Mp1
    at12t::rect poly [snap [expr {[lindex $reset_gates 0] - 0.075}]] [lindex $strap_a 0] \
        [snap [expr {$X + 0.285}]] [lindex $strap_a 1]

    draw_fixed $X $x1 $x2 $x3 $x5 $x6 $x7 $x8
    return $resets
}

# Draw the devices that every delay cell shares, from column X on:
#   X   Mn1 and Mp1 on A, pin A      x1  Mn3 and Mp3 on S1
#   x3  Mn4 on S1, x2 Mp2 on S2      x7  Mn5, Mp5 on S2 and Mp4
#   x8  output inverter, pin Y       x5  Mn6 and x6 Mp6 on A
# Tracks in met1: N3 and N56 at row A's height, P23 and S3 at t_mid, A at t_top
proc at12t::dlyr::draw_fixed {X x1 x2 x3 x5 x6 x7 x8} {
    variable row_a
    set t_mid 2.975
    set t_top 3.535
    set h $at12t::height

    # Mn1 and Mp1 on one A gate; the pin's contact sits left of it
    at12t::device nfet [snap [expr {$X + 0.21}]] 1.37 1.00 0.15
    at12t::device pfet [snap [expr {$X + 0.21}]] 3.10 1.00 0.15
    at12t::vbar poly [snap [expr {$X + 0.21}]] 1.87 2.6 0.15
    set xa [snap [expr {$X - 0.1}]]
    at12t::poly_contact $xa 2.21 h {0.08 0.08}
    at12t::rect poly [snap [expr {$X + 0.065}]] 2.045 [snap [expr {$X + 0.135}]] 2.375
    at12t::pin A $xa 2.21
    mcon $xa 2.21
    m1 $xa 2.21 $xa $t_top
    li [snap [expr {$X + 0.42}]] 0 [snap [expr {$X + 0.42}]] 1.0
    li $X 3.4 $X $h

    # Mn3 (diode) and Mp3 on S1, two fingers each, at the low-threshold
    # contact pitch
    set lvt_gap $at12t::dlyr::lvt_gap
    foreach dx {0.215 0.645} {
        at12t::device nfet_lvt [snap [expr {$x1 + $dx}]] 0.87 1.00 0.15 -gap $lvt_gap
        at12t::device pfet [snap [expr {$x1 + $dx}]] 3.10 1.00 0.15 -gap $lvt_gap
        at12t::vbar poly [snap [expr {$x1 + $dx}]] 1.3 2.6 0.15
    }
    at12t::poly_contact [snap [expr {$x1 + 0.43}]] 2.2 h {0.08 0.08}
    at12t::rect li1 [snap [expr {$X + 0.335}]] 2.115 [snap [expr {$x1 + 0.945}]] 2.285
    li [snap [expr {$X + 0.42}]] 2.2 [snap [expr {$X + 0.42}]] 2.7
    foreach dx {0 0.86} {
        li [snap [expr {$x1 + $dx}]] 1.2 [snap [expr {$x1 + $dx}]] 2.2
        li [snap [expr {$x1 + $dx}]] 3.4 [snap [expr {$x1 + $dx}]] $h
    }
    mcon [snap [expr {$x1 + 0.43}]] $t_mid h

    # Mn4 on S1 with its own contact; Mp2 (diode) on S2, two fingers
    at12t::device nfet $x3 0.51 0.42 0.15
    at12t::vbar poly $x3 0.6 1.6 0.15
    at12t::poly_contact [snap [expr {$x3 - 0.15}]] 1.585 v {0.08 0.08}
    at12t::rect li1 [snap [expr {$x1 + 0.775}]] 1.5 [snap [expr {$x3 - 0.15}]] 1.67
    li [snap [expr {$x3 - 0.21}]] 0 [snap [expr {$x3 - 0.21}]] 0.4
    foreach dx {0.21 0.63} {
        at12t::device pfet [snap [expr {$x2 + $dx}]] 3.10 1.00 0.15
        at12t::vbar poly [snap [expr {$x2 + $dx}]] 2.2 2.6 0.15
    }
    at12t::poly_contact [snap [expr {$x2 + 0.42}]] 2.2 h {0.05 0.08}
    at12t::rect li1 [snap [expr {$x2 - 0.085}]] 2.115 [snap [expr {$x2 + 0.925}]] 2.285
    li $x2 0.5 $x2 2.7
    li [snap [expr {$x2 + 0.84}]] 2.2 [snap [expr {$x2 + 0.84}]] 2.7
    mcon [snap [expr {$x2 + 0.42}]] $t_mid h
    m1 [snap [expr {$x1 + 0.43}]] $t_mid [snap [expr {$x2 + 0.42}]] $t_mid

    # Mn5 and Mp5 on S2, with the diode Mp4 beside Mp5, at the
    # low-threshold contact pitch
    at12t::device nfet_lvt [snap [expr {$x7 + 0.215}]] 1.12 1.50 0.15 -gap $lvt_gap
    at12t::device pfet [snap [expr {$x7 + 0.215}]] 3.10 1.00 0.15 -gap $lvt_gap
    at12t::device pfet [snap [expr {$x7 + 0.645}]] 3.10 1.00 0.15 -gap $lvt_gap
    at12t::vbar poly [snap [expr {$x7 + 0.215}]] 1.8 2.6 0.15
    at12t::poly_contact [snap [expr {$x7 - 0.43}]] 2.2 h {0.05 0.08}
    at12t::rect poly [snap [expr {$x7 - 0.295}]] 2.125 [snap [expr {$x7 + 0.14}]] 2.275
    at12t::rect li1 [snap [expr {$x2 + 0.84}]] 2.115 [snap [expr {$x7 - 0.43}]] 2.285
    li $x7 1.7 $x7 2.7
    at12t::poly_contact [snap [expr {$x7 + 0.645}]] 2.2 h {0.05 0.08}
    at12t::vbar poly [snap [expr {$x7 + 0.645}]] 2.2 2.6 0.15
    at12t::rect li1 [snap [expr {$x7 + 0.345}]] 2.115 [snap [expr {$x7 + 0.645}]] 2.285
    li [snap [expr {$x7 + 0.43}]] 2.2 [snap [expr {$x7 + 0.43}]] 2.7
    li [snap [expr {$x7 + 0.86}]] 3.4 [snap [expr {$x7 + 0.86}]] $h
    mcon $x7 $t_mid h
    mcon [snap [expr {$x7 + 0.43}]] $row_a

    # output inverter on S3
    at12t::device nfet [snap [expr {$x8 + 0.21}]] 0.80 1.00 0.15
    at12t::device pfet [snap [expr {$x8 + 0.21}]] 3.10 1.00 0.15
    at12t::vbar poly [snap [expr {$x8 + 0.21}]] 1.3 2.6 0.15
    at12t::poly_contact $x8 2.2 v {0.05 0.08}
    mcon $x8 2.2
    m1 $x8 2.2 $x8 $t_mid
    li $x8 0 $x8 0.5
    li $x8 3.4 $x8 $h
    set xy [snap [expr {$x8 + 0.42}]]
    li $xy 0.5 $xy 3.4
    at12t::pin Y $xy 1.87 output

    # Mp6 with its A contact above it, and Mn6 with a contact of its own
    foreach dx {0.21 0.63} {
        at12t::device pfet [snap [expr {$x6 + $dx}]] 2.895 0.75 0.15
        at12t::vbar poly [snap [expr {$x6 + $dx}]] 3.27 3.67 0.15
    }
    at12t::poly_contact [snap [expr {$x6 + 0.42}]] 3.59 h {0.08 0.08}
    at12t::rect li1 [snap [expr {$x6 + 0.335}]] 3.48 [snap [expr {$x6 + 0.505}]] 3.59
    mcon [snap [expr {$x6 + 0.42}]] 3.58 h
    foreach dx {0 0.84} {
        li [snap [expr {$x6 + $dx}]] 3.1 [snap [expr {$x6 + $dx}]] $h
    }
    mcon [snap [expr {$x6 + 0.42}]] $t_mid h
    m1 $x7 $t_mid [snap [expr {$x6 + 0.42}]] $t_mid
    at12t::device nfet [snap [expr {$x5 + 0.21}]] 1.05 1.50 0.15
    at12t::vbar poly [snap [expr {$x5 + 0.21}]] 1.8 2.075 0.15
    at12t::poly_contact [snap [expr {$x5 + 0.21}]] 2.075 h {0.05 0.08}
    mcon [snap [expr {$x5 + 0.21}]] 2.075
    m1 [snap [expr {$x5 + 0.21}]] 2.075 [snap [expr {$x5 + 0.21}]] $t_top
    li [snap [expr {$x5 + 0.42}]] 0 [snap [expr {$x5 + 0.42}]] 0.5
    mcon $x5 $row_a
    m1 [snap [expr {$x7 + 0.315}]] $row_a [snap [expr {$x5 + 0.115}]] $row_a

    # A along the top
    m1 [snap [expr {$xa - 0.115}]] $t_top [snap [expr {$x5 + 0.325}]] $t_top

    # body pins on free well
    at12t::body_pins [snap [expr {$x3 + 0.0}]] 2.9 $x3 1.2
    at12t::finish
}
