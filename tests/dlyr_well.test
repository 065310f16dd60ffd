# Delay cell well and implant edge tests on written GDS

source [file join [pwd] tests gds.tcl]

namespace eval dlyr_well {
    variable magicrc $::env(PDK_ROOT)/$::env(PDK)/libs.tech/magic/$::env(PDK).magicrc
    variable folder build/tests/dlyr_well
    variable nwell 64/20
    variable lvtn 125/44
    variable cells {}
}

# Build a delay cell in its own Magic run and return {gds width}
proc dlyr_well::build {length} {
    variable magicrc
    variable folder
    variable cells
    if {[dict exists $cells $length]} {
        return [dict get $cells $length]
    }
    set name at12t_dlyr_w[string map {. p} $length]
    set cell [file join $folder $name]
    file delete -force $cell
    exec magic -dnull -noconsole -rcfile $magicrc cells/build.tcl --dlyr $length --name $name \
        --gds $cell --lef $cell --schematics $cell --config [file join $cell $name.toml] 2>@1
    set in [open [file join $cell $name.lef]]
    set lef [read $in]
    close $in
    if {![regexp {SIZE ([0-9.]+) BY 4\.080} $lef -> width]} {
        error "dlyr well test: no SIZE line in the LEF of $name"
    }
    puts [tcltest::outputChannel] "dlyr well: built $name, $width um wide"
    dict set cells $length [list [file join $cell $name.gds] $width]
    return [dict get $cells $length]
}

# Return the points along a line across the cell, 0.01 um apart, that a
# layer covers and does not cover, as {covered uncovered}
proc dlyr_well::scan {gds layer y from to} {
    set shapes [gds::boxes $gds]
    set boxes [expr {[dict exists $shapes $layer] ? [dict get $shapes $layer] : {}}]
    set covered 0
    set uncovered 0
    for {set x $from} {$x <= $to + 1e-9} {set x [expr {$x + 0.01}]} {
        if {[gds::covers $boxes $x $y]} {incr covered} else {incr uncovered}
    }
    return [list $covered $uncovered]
}

# Straight n-well edge at every length: covered just above 2.21 um across
# the cell and its 0.19 um overhang, and nowhere just below
foreach length {0.15 0.6 4.52 10} {
    tcltest::test dlyr-well-edge-$length "the n-well edge of a $length um cell is straight at 2.21 um" -body {
        lassign [dlyr_well::build $length] gds width
        set above [dlyr_well::scan $gds $dlyr_well::nwell 2.215 -0.185 [expr {$width + 0.185}]]
        set below [dlyr_well::scan $gds $dlyr_well::nwell 2.205 -0.185 [expr {$width + 0.185}]]
        list [lindex $above 1] [lindex $below 0]
    } -result {0 0}
}

# Low-threshold implant 0.19 um or more inside the left and bottom edges,
# so that a flipped neighbour's lies 0.38 um away or more
foreach length {0.15 10} {
    tcltest::test dlyr-well-lvtn-$length "the low-threshold implant of a $length um cell keeps 0.19 um from the left and bottom edges" -body {
        lassign [dlyr_well::build $length] gds width
        list [lindex [dlyr_well::scan $gds $dlyr_well::lvtn 0.185 0 $width] 0] \
            [expr {[lindex [dlyr_well::scan $gds $dlyr_well::lvtn 0.195 0 $width] 0] > 0}] \
            [lindex [dlyr_well::scan $gds $dlyr_well::lvtn 1.5 0 0.185] 0] \
            [expr {[lindex [dlyr_well::scan $gds $dlyr_well::lvtn 1.5 0 $width] 0] > 0}]
    } -result {0 1 0 1}
}
