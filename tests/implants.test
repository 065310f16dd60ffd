# Implant tests on written GDS

source [file join [pwd] tests gds.tcl]

set magicrc $env(PDK_ROOT)/$env(PDK)/libs.tech/magic/$env(PDK).magicrc
set gdsdir build/tests/implants

# Build each cell in its own Magic run, as make does
foreach name {at12t_inv_1 at12t_tap at12t_fill_1 at12t_fill_2} {
    file delete [file join $gdsdir $name.gds]
    exec magic -dnull -noconsole -rcfile $magicrc cells/build.tcl \
        --gds $gdsdir --lef build/tests/implants_lef $name 2>@1
}

# Return 1 for each point that a layer of a built cell covers
proc covered {name layer points} {
    set shapes [gds::boxes [file join $::gdsdir $name.gds]]
    set result {}
    foreach {x y} $points {
        lappend result [gds::covers [dict get $shapes $layer] $x $y]
    }
    return $result
}

set nsdm 93/44
set psdm 94/20

tcltest::test gds-inv-nsdm {inv_1 n+ runs from 0.19 um below VGND to the implant edge} -body {
    covered at12t_inv_1 $nsdm {0.001 -0.189 1.379 -0.189 0.69 2.209 0.69 -0.191 0.69 2.211}
} -result {1 1 1 0 0}

tcltest::test gds-inv-psdm {inv_1 p+ runs from the implant edge to 0.19 um above VPWR} -body {
    covered at12t_inv_1 $psdm {0.001 4.269 1.379 4.269 0.69 2.211 0.69 4.271 0.69 2.209}
} -result {1 1 1 0 0}

tcltest::test gds-tap-nsdm {the tap has an n+ strip across VGND and an n+ island at its n-well tie} -body {
    covered at12t_tap $nsdm {0.001 -0.189 0.459 0.189 0.001 2.591 0.459 3.889 0.23 0.191 0.23 3.891 0.23 2.589}
} -result {1 1 1 1 0 0 0}

tcltest::test gds-tap-psdm {the tap has a p+ strip across VPWR and a p+ island at its p-well tie} -body {
    covered at12t_tap $psdm {0.001 4.269 0.459 3.891 0.001 0.191 0.459 1.829 0.23 3.889 0.23 0.189 0.23 1.831}
} -result {1 1 1 1 0 0 0}

# Fill: the template's wells and implants over the whole width, rails, and
# nothing else

set nwell 64/20

tcltest::test gds-fill-nwell {fill_1's n-well runs full width from the well edge to 0.19 um past VPWR and both sides} -body {
    covered at12t_fill_1 $nwell {-0.189 2.211 0.649 4.269 0.23 2.209 0.23 4.271 -0.191 3.0 0.651 3.0}
} -result {1 1 0 0 0 0}

tcltest::test gds-fill-2-implants {fill_2 has n+ from 0.19 um below VGND to the implant edge and p+ above it, over both sites} -body {
    list [covered at12t_fill_2 $nsdm {0.001 -0.189 0.919 2.209 0.46 2.211}] \
        [covered at12t_fill_2 $psdm {0.001 4.269 0.919 2.211 0.46 2.209}]
} -result {{1 1 0} {1 1 0}}

tcltest::test gds-fill-no-device {the fill cells hold no diffusion, tap, poly, contact or implant island} -body {
    set found {}
    foreach name {at12t_fill_1 at12t_fill_2} {
        set shapes [gds::boxes [file join $gdsdir $name.gds]]
        foreach layer {65/20 65/44 66/20 66/44 93/44 94/20} {
            if {[dict exists $shapes $layer]} {
                lappend found $name $layer [llength [dict get $shapes $layer]]
            }
        }
    }
    set found
} -result {at12t_fill_1 93/44 1 at12t_fill_1 94/20 1 at12t_fill_2 93/44 1 at12t_fill_2 94/20 1}

tcltest::test gds-missing {a missing GDS file fails} -body {
    gds::boxes build/tests/implants/nokit_cell.gds
} -returnCodes error -match glob -result "gds: no file *nokit_cell.gds"

# Write the first bytes of the built inv_1 GDS to a file of its own
proc truncated {keep} {
    set in [open [file join $::gdsdir at12t_inv_1.gds] rb]
    set data [read $in]
    close $in
    set path build/tests/implants/truncated.gds
    set out [open $path wb]
    puts -nonewline $out [string range $data 0 [expr {[string length $data] + $keep - 1}]]
    close $out
    return $path
}

tcltest::test gds-cut-record {a GDS file cut inside its second record fails} -body {
    set in [open [file join $gdsdir at12t_inv_1.gds] rb]
    set size [string length [read $in]]
    close $in
    gds::boxes [truncated [expr {20 - $size}]]
} -returnCodes error -match glob -result "gds: bad record of * bytes at byte 6 of *"

tcltest::test gds-no-endlib {a GDS file without its last record fails} -body {
    gds::boxes [truncated -4]
} -returnCodes error -match glob -result "gds: * without its ENDLIB record"
