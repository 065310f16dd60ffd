# at12t row template

namespace eval at12t {
    # row and site
    variable height 4.08
    variable site_width 0.46
    variable grid 0.005

    # rails: met1 centred on the cell's top and bottom edges, li1 and mcon under it
    variable rail_width 0.48
    variable li_rail_width 0.17
    variable mcon 0.17

    # signal pins sit on li1 tracks
    variable track_x0 0.23
    variable track_dx 0.46
    variable track_y0 0.17
    variable track_dy 0.34
    variable pin_size 0.17

    # one n-well edge and one implant edge for every cell; n+ runs past the
    # VGND rail and p+ past the VPWR rail, so cells that meet across a rail,
    # side by side or diagonally, overlap there instead of touching at a corner
    variable well_edge 2.21
    variable implant_edge 2.21
    variable well_overhang 0.19
    variable implant_overhang 0.19

    # diffusion contacts sit 0.05 um from a gate, the standard-cell value of
    # licon.11, so that gates share a contact at a 0.42 um pitch
    variable contact_gap 0.05

    # a poly contact closer than this to a side edge would bring its npc
    # within 0.27 um of a neighbour's
    variable contact_side_margin 0.32

    # p-device length of every logic cell (um), longer than the 0.15 um
    # minimum so that pfet_01v8 leaks little when it is off; the delay
    # cell's devices keep the lengths that its sizing gives them
    variable p_length 0.17
    variable p_length_min 0.15
    variable p_length_max 0.5

    # device generators that the library may place
    variable devices [dict create \
        nfet     {sky130_fd_pr__nfet_01v8     0.42 0.15} \
        nfet_lvt {sky130_fd_pr__nfet_01v8_lvt 0.42 0.15} \
        pfet     {sky130_fd_pr__pfet_01v8     0.42 0.15}]

    # cell registry: name -> generator procedure
    variable generators [dict create]

    # registered cell that the build is drawing now, and every cell begun
    # in this Magic session
    variable building ""
    variable drawn {}

    # cell being drawn
    variable cell ""
    variable width 0
    variable ports {}
    variable labelled {}
    variable nsdm {}
    variable psdm {}

    # erasures that wait until the drawing is flattened, as {layer box}
    variable trims {}

    # schematic text of each cell whose generator writes one
    variable schematics [dict create]
}

# Numbers and grid

proc at12t::number {value what} {
    if {$value eq ""} {
        error "at12t: $what is missing"
    }
    if {![string is double -strict $value]} {
        error "at12t: $what must be a number, got '$value'"
    }
    return [expr {double($value)}]
}

proc at12t::ongrid {value what} {
    variable grid
    set value [number $value $what]
    set steps [expr {round($value / $grid)}]
    if {abs($steps * $grid - $value) > 1e-6} {
        error "at12t: $what $value um is off the $grid um grid"
    }
    return [format %.3f [expr {$steps * $grid}]]
}

# Magic halves its internal unit when a finer grid is needed, so read the
# present unit instead of assuming the 0.005 um grid
proc at12t::to_internal {value} {
    return [expr {round([magic::u2i $value])}]
}

proc at12t::whole_sites {width} {
    variable site_width
    set width [number $width "cell width"]
    set sites [expr {round($width / $site_width)}]
    if {$sites < 1 || abs($sites * $site_width - $width) > 1e-6} {
        error "at12t: cell width $width um is not a whole number of $site_width um sites"
    }
    return $sites
}

# Return the logic cells' p-device length, or first set it from a value as
# typed. A length below the minimum, past the maximum or off the grid is
# refused as typed, so 0.1499 is refused rather than drawn at 0.15 um, and
# the length is checked again whenever it is read.
proc at12t::p_length {args} {
    variable p_length
    if {[llength $args] > 1} {
        error "at12t: p_length takes at most one length, got '$args'"
    }
    if {[llength $args] == 1} {
        set p_length [p_length_checked [lindex $args 0]]
    }
    return [p_length_checked $p_length]
}

proc at12t::p_length_checked {length} {
    variable p_length_min
    variable p_length_max
    variable grid
    set typed [string trim $length]
    if {$typed eq ""} {
        error "at12t: p-device length is missing"
    }

    # read decimal notation only: Tcl would take 0x10 as hex and Inf as a number
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $typed]} {
        error "at12t: p-device length must be a decimal number, got '$typed'"
    }
    scan $typed %f value
    if {abs($value) == Inf} {
        error "at12t: p-device length '$typed' is not a finite number"
    }
    if {$value < $p_length_min} {
        error "at12t: p-device length $typed um is below the $p_length_min um minimum"
    }
    if {$value > $p_length_max} {
        error "at12t: p-device length $typed um is past the $p_length_max um maximum"
    }
    set steps [expr {round($value / $grid)}]
    if {abs($steps * $grid - $value) > 1e-9} {
        error "at12t: p-device length $typed um is off the $grid um grid"
    }
    return [format %.3f [expr {$steps * $grid}]]
}

# Tracks

proc at12t::track_index {value origin pitch what} {
    set value [number $value $what]
    set index [expr {round(($value - $origin) / $pitch)}]
    if {$index < 0 || abs($origin + $index * $pitch - $value) > 1e-6} {
        error "at12t: $what $value um is not on an li1 track (origin $origin um, pitch $pitch um)"
    }
    return $index
}

proc at12t::on_track {x y} {
    variable track_x0
    variable track_dx
    variable track_y0
    variable track_dy
    variable width
    variable height
    set column [track_index $x $track_x0 $track_dx "pin x"]
    set row [track_index $y $track_y0 $track_dy "pin y"]
    if {$width > 0 && $x >= $width} {
        error "at12t: pin x $x um lies outside the cell, which is $width um wide"
    }
    if {$y >= $height} {
        error "at12t: pin y $y um lies outside the $height um row"
    }
    return [list $column $row]
}

# Drawing primitives

proc at12t::box {x1 y1 x2 y2} {
    set x1 [ongrid $x1 "x"]
    set y1 [ongrid $y1 "y"]
    set x2 [ongrid $x2 "x"]
    set y2 [ongrid $y2 "y"]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    magic::box ${x1}um ${y1}um ${x2}um ${y2}um
}

proc at12t::rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Draw a bar of the given width centred on a vertical line
proc at12t::vbar {layer x y1 y2 {w 0.17}} {
    set half [expr {$w / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Draw a bar of the given width centred on a horizontal line
proc at12t::hbar {layer y x1 x2 {w 0.17}} {
    set half [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Cell frame

proc at12t::register {name generator} {
    variable generators
    dict set generators $name $generator
}

proc at12t::known_cells {} {
    variable generators
    return [lsort [dict keys $generators]]
}

proc at12t::begin {name sites port_order} {
    variable cell
    variable width
    variable site_width
    variable ports
    variable labelled
    if {![regexp {^at12t_[a-z0-9_]+$} $name]} {
        error "at12t: cell name '$name' must start with at12t_ and use lower case, digits and _"
    }
    if {![string is integer -strict $sites] || $sites < 1} {
        error "at12t: site count for $name must be a positive whole number, got '$sites'"
    }
    set cell $name
    variable drawn
    lappend drawn $name
    set width [format %.3f [expr {$sites * $site_width}]]
    whole_sites $width
    if {[llength $port_order] == 0 || [llength [lsort -unique $port_order]] != [llength $port_order]} {
        error "at12t: $name needs a port order with each port once, got '$port_order'"
    }
    set ports $port_order
    set labelled {}
    variable trims {}

    # Magic reads property coordinates in its present units, which the first
    # gencell call changes, so fix them before anything is drawn
    units internal
    cellname create ${name}_draw
    load ${name}_draw

    # every cell has the rails, the wells and the default implants
    rails
    wells
    implants
    return $width
}

proc at12t::rails {} {
    variable width
    variable height
    variable rail_width
    variable li_rail_width
    variable mcon
    variable track_x0
    variable track_dx

    # supply rails with their ports
    hbar met1 0 0 $width $rail_width
    port_label VGND met1 inout ground
    hbar met1 $height 0 $width $rail_width
    port_label VPWR met1 inout power

    # li1 under the rails, stitched by mcon on every track
    foreach y [list 0 $height] {
        hbar li1 $y 0 $width $li_rail_width
        for {set x $track_x0} {$x < $width} {set x [expr {$x + $track_dx}]} {
            rect mcon [expr {$x - $mcon / 2}] [expr {$y - $mcon / 2}] \
                [expr {$x + $mcon / 2}] [expr {$y + $mcon / 2}]
        }
    }
}

# Paint the n-well over the top of the row and the p-well below it, and label
# the body pins on them
proc at12t::wells {} {
    variable width
    variable height
    variable well_edge
    variable well_overhang
    rect nwell [expr {-$well_overhang}] $well_edge \
        [expr {$width + $well_overhang}] [expr {$height + $well_overhang}]
    rect pwell 0 0 $width $well_edge
}

# Label the body pins on a small square of their well, away from devices
proc at12t::body_pins {vpb_x vpb_y vnb_x vnb_y} {
    rect nwell [expr {$vpb_x - 0.085}] [expr {$vpb_y - 0.085}] \
        [expr {$vpb_x + 0.085}] [expr {$vpb_y + 0.085}]
    port_label VPB nwell inout power
    rect pwell [expr {$vnb_x - 0.085}] [expr {$vnb_y - 0.085}] \
        [expr {$vnb_x + 0.085}] [expr {$vnb_y + 0.085}]
    port_label VNB pwell inout ground
}

# Implants are given as y ranges across the whole cell width; the default,
# which begin sets, is n+ from past the VGND rail to the implant edge and p+
# from there to past the VPWR rail
proc at12t::implants {{nsdm_ranges ""} {psdm_ranges ""}} {
    variable height
    variable implant_edge
    variable implant_overhang
    variable nsdm
    variable psdm
    set bottom [format %.3f [expr {-$implant_overhang}]]
    set top [format %.3f [expr {$height + $implant_overhang}]]
    if {$nsdm_ranges eq ""} {set nsdm_ranges [list [list $bottom $implant_edge]]}
    if {$psdm_ranges eq ""} {set psdm_ranges [list [list $implant_edge $top]]}
    foreach range [concat $nsdm_ranges $psdm_ranges] {
        lassign $range y1 y2
        set y1 [number $y1 "implant edge"]
        set y2 [number $y2 "implant edge"]
        if {$y1 < $bottom - 1e-9 || $y2 > $top + 1e-9 || $y1 >= $y2} {
            error "at12t: implant range $range must lie between $bottom and $top um"
        }
    }
    set nsdm $nsdm_ranges
    set psdm $psdm_ranges
}

# Ports

# Label a port on the current box; its index follows the cell's port order,
# which is the schematic's
proc at12t::port_label {name layer class use} {
    variable ports
    variable labelled
    variable cell
    set index [lsearch -exact $ports $name]
    if {$index < 0} {
        error "at12t: $name is not a port of $cell, whose ports are $ports"
    }
    lappend labelled $name
    label $name c $layer
    port make [expr {$index + 1}]
    port class $class
    port use $use
}

proc at12t::pin {name x y {class input}} {
    variable pin_size
    on_track $x $y
    set half [expr {$pin_size / 2.0}]
    rect li1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    port_label $name li1 $class signal
}

# Devices

# Place a gencell device with its gate centre at x y. Options: -fingers N;
# -drain open, which leaves out the drain (left) contact and draws the
# diffusion only 0.25 um past the gate there, for a device whose drain is
# contacted by a narrower neighbour; and -gap G, the distance from the gate
# to its contacts (default contact_gap)
proc at12t::device {kind x y w l args} {
    variable devices
    variable cell
    variable contact_gap
    if {![dict exists $devices $kind]} {
        error "at12t: unknown device kind '$kind', expected one of [dict keys $devices]"
    }
    lassign [dict get $devices $kind] model wmin lmin
    set w [ongrid $w "$kind width"]
    set l [ongrid $l "$kind length"]
    if {$w < $wmin - 1e-9} {
        error "at12t: $kind width $w um is below the $wmin um minimum"
    }
    if {$l < $lmin - 1e-9} {
        error "at12t: $kind length $l um is below the $lmin um minimum"
    }
    if {[llength $args] % 2} {
        error "at12t: device options come in pairs, got '$args'"
    }
    set nf 1
    set drain contact
    set gap $contact_gap
    foreach {option value} $args {
        switch -- $option {
            -fingers {set nf $value}
            -drain {set drain $value}
            -gap {set gap [ongrid $value "$kind contact gap"]}
            default {error "at12t: unknown device option '$option', expected -fingers, -drain or -gap"}
        }
    }
    if {$gap < $contact_gap - 1e-9} {
        error "at12t: $kind contact gap $gap um is below the $contact_gap um minimum"
    }
    if {![string is integer -strict $nf] || $nf < 1} {
        error "at12t: $kind finger count must be a positive whole number, got '$nf'"
    }
    # a gate of an odd number of grid steps is centred on a half step, so
    # check its edges rather than its centre
    set half [expr {$l / 2.0}]
    ongrid [format %.4f [expr {$x - $half}]] "device gate edge"
    ongrid [format %.4f [expr {$x + $half}]] "device gate edge"
    set x [format %.4f [expr {double($x)}]]
    set y [ongrid $y "device y"]

    # contact gap um from the gate, enclosed 0.04 um along the channel and
    # 0.06 um across it, in diffusion of the device's full width
    set contact [dict create gate_to_diffcont [expr {$gap + 0.085}] \
        diff_surround 0.04 diff_overlap_cont 0.02 \
        diff_extension [expr {$gap + 0.17 + 0.04}]]
    switch -- $drain {
        contact {}
        open {dict set contact drain_proc at12t::open_drain; dict set contact diff_extension 0.25}
        default {error "at12t: drain must be contact or open, got '$drain'"}
    }

    set devcell [magic::gencell_makecell sky130::$model w $w l $l nf $nf m 1 \
        guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0 {*}$contact]
    load ${cell}_draw
    magic::box ${x}um ${y}um ${x}um ${y}um
    getcell $devcell child 0 0
    select clear
    return $devcell
}

# Drain of a device placed with -drain open: the generator calls this in
# place of drawing the drain contact. It returns the extent that the contact
# would have had, because the generator centres the device on its extents.
proc at12t::open_drain {parameters} {
    foreach key {l w gate_to_diffcont diff_surround diff_overlap_cont contact_size} {
        set $key [dict get $parameters $key]
    }
    lassign [sky130::getbox] x y
    set centre [expr {$x - $l / 2.0 - $gate_to_diffcont}]
    set half_x [expr {$contact_size / 2.0 + $diff_surround}]
    set half_y [expr {$w / 2.0 - $diff_overlap_cont}]
    return [list [expr {$centre - $half_x}] [expr {$y - $half_y}] \
        [expr {$centre + $half_x}] [expr {$y + $half_y}]]
}

# Keep the schematic of the cell being drawn. Each row is {name drain gate
# source body kind w l}, with kind one of the template's devices, so that
# the schematic names the same models and sizes that the layout draws.
proc at12t::schematic {script rows} {
    variable cell
    variable ports
    variable schematics
    variable devices
    set lines [list "* $cell schematic, written by $script" \
        "* generated file: change the generator and draw the cell again (make views)" "" \
        ".subckt $cell [join $ports]"]
    foreach row $rows {
        if {[llength $row] != 8} {
            error "at12t: schematic row '$row' of $cell needs name drain gate source body kind w l"
        }
        lassign $row name drain gate source body kind w l
        if {![dict exists $devices $kind]} {
            error "at12t: unknown device kind '$kind' in the schematic of $cell"
        }
        set w [format %g [ongrid $w "$kind width"]]
        set l [format %g [ongrid $l "$kind length"]]
        lappend lines "X$name $drain $gate $source $body [lindex [dict get $devices $kind] 0] w=$w l=$l"
    }
    lappend lines ".ends"
    dict set schematics $cell "[join $lines \n]\n"
}

# Draw a poly contact with its poly pad and li1 pad; ext gives the poly
# enclosure across and along x, dir gives the long side of the li1 pad
proc at12t::poly_contact {x y {dir h} {ext {0.08 0.08}}} {
    variable width
    variable contact_side_margin
    set x [ongrid $x "contact x"]
    set y [ongrid $y "contact y"]
    if {$x < $contact_side_margin - 1e-9 || $x > $width - $contact_side_margin + 1e-9} {
        error "at12t: poly contact at x $x um is closer than $contact_side_margin um to a side edge"
    }
    lassign $ext ex ey
    rect poly [expr {$x - 0.085 - $ex}] [expr {$y - 0.085 - $ey}] \
        [expr {$x + 0.085 + $ex}] [expr {$y + 0.085 + $ey}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$dir eq "h"} {
        rect li1 [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } elseif {$dir eq "v"} {
        rect li1 [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        error "at12t: li1 pad direction must be h or v, got '$dir'"
    }
}

# Erase a layer from a box once the drawing is flattened, for a change to
# a generated device that cannot be made inside its own cell
proc at12t::trim {layer x1 y1 x2 y2} {
    variable trims
    foreach value [list $x1 $y1 $x2 $y2] {ongrid $value "trim edge"}
    lappend trims [list $layer $x1 $y1 $x2 $y2]
}

# Finish

# Give the finished cell its abutment box, areaid.standardc and implants
proc at12t::boundary {} {
    variable width
    variable height
    variable nsdm
    variable psdm
    set w [to_internal $width]
    set h [to_internal $height]
    property FIXED_BBOX "0 0 $w $h"
    property MASKHINTS_STDCELL "0 0 $w $h"
    foreach {key ranges} [list MASKHINTS_NSDM $nsdm MASKHINTS_PSDM $psdm] {
        set hint {}
        foreach range $ranges {
            lassign $range y1 y2
            lappend hint 0 [to_internal $y1] $w [to_internal $y2]
        }
        if {$hint ne ""} {property $key [join $hint " "]}
    }
}

# Flatten the drawing into the named cell, then give it its boundary and LEF
# properties
proc at12t::finish {{lefclass CORE}} {
    variable cell
    variable ports
    variable labelled
    set missing {}
    foreach port $ports {
        if {$port ni $labelled} {lappend missing $port}
    }
    if {$missing ne ""} {
        error "at12t: $cell has no label for port [join $missing {, }]"
    }

    load ${cell}_draw
    flatten $cell
    load $cell
    variable trims
    foreach trim $trims {
        lassign $trim layer x1 y1 x2 y2
        box $x1 $y1 $x2 $y2
        erase $layer
    }
    boundary
    property LEFclass $lefclass
    property LEFsite at12t
    property LEFsymmetry "X Y"
    return $cell
}

proc at12t::write_views {gdsdir lefdir {schematicdir ""}} {
    variable cell
    file mkdir $gdsdir $lefdir
    load $cell
    gds write [file join $gdsdir $cell.gds]

    # a generator that writes its own schematic leaves it in schematicdir,
    # by default in schematics beside the GDS folder
    variable schematics
    if {[dict exists $schematics $cell]} {
        set folder $schematicdir
        if {$folder eq ""} {
            set folder [file join [file dirname $gdsdir] schematics]
        }
        file mkdir $folder
        set out [open [file join $folder $cell.spice] w]
        puts -nonewline $out [dict get $schematics $cell]
        close $out
    }
    set lef [file join $lefdir $cell.lef]
    lef write $lef

    # Drop the NOWIREEXTENSIONATPIN statement, which LEF 5.6 retired and
    # OpenROAD warns about on every read, and say what wrote the file
    set in [open $lef]
    set lines [split [read $in] "\n"]
    close $in
    set out [open $lef w]
    puts $out "# $cell, written by cells/build.tcl with Magic's lef write"
    puts -nonewline $out [join [lsearch -all -inline -not -glob $lines "*NOWIREEXTENSIONATPIN*"] "\n"]
    close $out
}

# Write the site definition from the template's constants
proc at12t::write_site_lef {path} {
    variable site_width
    variable height
    file mkdir [file dirname $path]
    set out [open $path w]
    puts $out "# at12t site, written by tech/at12t.tcl"
    puts $out "VERSION 5.7 ;"
    puts $out "BUSBITCHARS \"\[\]\" ;"
    puts $out "DIVIDERCHAR \"/\" ;"
    puts $out ""
    puts $out "SITE at12t"
    puts $out "  CLASS CORE ;"
    puts $out "  SYMMETRY Y ;"
    puts $out [format "  SIZE %.3f BY %.3f ;" $site_width $height]
    puts $out "END at12t"
    puts $out ""
    puts $out "END LIBRARY"
    close $out
}
