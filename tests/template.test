# Row template tests

source [file join [pwd] cells library.tcl]

set magicrc $env(PDK_ROOT)/$env(PDK)/libs.tech/magic/$env(PDK).magicrc

# Start a scratch cell so that the drawing procedures have somewhere to paint
proc scratch {sites} {
    at12t::begin at12t_scratch_$sites $sites {A Y VPWR VGND VPB VNB}
}

tcltest::test pin-on-track {a pin centred on a track is drawn} -setup {scratch 3} -body {
    at12t::pin A 0.69 2.21
    set at12t::labelled
} -result {VGND VPWR A}

tcltest::test pin-off-track-x {a pin 5 nm off an x track is refused} -setup {scratch 3} -body {
    at12t::pin A 0.695 2.21
} -returnCodes error -match glob -result "*pin x 0.695 um is not on an li1 track*"

tcltest::test pin-off-track-y {a pin 5 nm off a y track is refused} -setup {scratch 3} -body {
    at12t::pin A 0.69 2.205
} -returnCodes error -match glob -result "*pin y 2.205 um is not on an li1 track*"

tcltest::test pin-last-column {the last track inside the cell is accepted} -setup {scratch 3} -body {
    at12t::on_track 1.15 3.91
} -result {2 11}

tcltest::test pin-past-width {the first track past the cell's width is refused} -setup {scratch 3} -body {
    at12t::pin A 1.61 2.21
} -returnCodes error -match glob -result "*pin x 1.61 um lies outside the cell*"

tcltest::test pin-past-height {the first track past the row's height is refused} -setup {scratch 3} -body {
    at12t::on_track 0.69 4.25
} -returnCodes error -match glob -result "*pin y 4.25 um lies outside the 4.08 um row*"

tcltest::test pin-before-origin {a track before the origin is refused} -setup {scratch 3} -body {
    at12t::on_track -0.23 2.21
} -returnCodes error -match glob -result "*not on an li1 track*"

tcltest::test pin-garbled {a garbled pin coordinate fails with its name and value} -setup {scratch 3} -body {
    at12t::pin A 0.6q 2.21
} -returnCodes error -result "at12t: pin x must be a number, got '0.6q'"

tcltest::test pin-empty {an empty pin coordinate fails as missing} -setup {scratch 3} -body {
    at12t::pin A "" 2.21
} -returnCodes error -result "at12t: pin x is missing"

tcltest::test pin-missing-argument {a pin without its y fails} -setup {scratch 3} -body {
    at12t::pin A 0.69
} -returnCodes error -match glob -result {wrong # args: should be "at12t::pin name x y ?class?"}

tcltest::test pin-unknown-port {a label that is not one of the cell's ports is refused} -setup {scratch 3} -body {
    at12t::pin B 0.69 2.21
} -returnCodes error -match glob -result "*B is not a port of at12t_scratch_3*"

tcltest::test begin-missing-argument {a cell without its site count fails} -body {
    at12t::begin at12t_scratch
} -returnCodes error -match glob -result {wrong # args: should be "at12t::begin name sites port_order"}

tcltest::test begin-garbled-sites {a fractional site count is refused} -body {
    at12t::begin at12t_scratch 2.5 {A}
} -returnCodes error -result "at12t: site count for at12t_scratch must be a positive whole number, got '2.5'"

tcltest::test begin-zero-sites {a cell of no sites is refused} -body {
    at12t::begin at12t_scratch 0 {A}
} -returnCodes error -match glob -result "*positive whole number, got '0'"

tcltest::test begin-bad-name {a cell name without the library prefix is refused} -body {
    at12t::begin inv_1 3 {A}
} -returnCodes error -match glob -result "*cell name 'inv_1' must start with at12t_*"

tcltest::test begin-repeated-port {a port listed twice is refused} -body {
    at12t::begin at12t_scratch 3 {A A}
} -returnCodes error -match glob -result "*needs a port order with each port once*"

tcltest::test width-whole {1.38 um is three sites} -body {
    at12t::whole_sites 1.38
} -result 3

tcltest::test width-fraction {a width 5 nm past a whole site count is refused} -body {
    at12t::whole_sites 1.385
} -returnCodes error -match glob -result "*1.385 um is not a whole number of 0.46 um sites*"

tcltest::test grid-off {a coordinate between grid points is refused} -body {
    at12t::ongrid 0.6925 x
} -returnCodes error -match glob -result "*x 0.6925 um is off the 0.005 um grid*"

tcltest::test grid-on {a coordinate on the grid is kept} -body {
    at12t::ongrid 0.695 x
} -result 0.695

tcltest::test device-garbled {a garbled device width fails} -setup {scratch 3} -body {
    at12t::device nfet 0.69 0.675 0.6x 0.15
} -returnCodes error -result "at12t: nfet width must be a number, got '0.6x'"

tcltest::test device-short {a length just under the minimum is refused before the generator clamps it} -setup {scratch 3} -body {
    at12t::device nfet 0.69 0.675 0.65 0.145
} -returnCodes error -match glob -result "*nfet length 0.145 um is below the 0.15 um minimum*"

tcltest::test device-narrow {a width just under the minimum is refused} -setup {scratch 3} -body {
    at12t::device pfet 0.69 3.03 0.415 0.15
} -returnCodes error -match glob -result "*pfet width 0.415 um is below the 0.42 um minimum*"

tcltest::test implant-default {n+ runs 0.19 um past VGND and p+ 0.19 um past VPWR} -setup {scratch 3} -body {
    list $at12t::nsdm $at12t::psdm
} -result {{{-0.190 2.21}} {{2.21 4.270}}}

tcltest::test implant-at-limits {implant ranges reaching 0.19 um past both rails are kept} -setup {scratch 3} -body {
    at12t::implants {{-0.19 2.21}} {{2.21 4.27}}
    list $at12t::nsdm $at12t::psdm
} -result {{{-0.19 2.21}} {{2.21 4.27}}}

tcltest::test implant-past-top {an implant range 5 nm past its top limit is refused} -setup {scratch 3} -body {
    at12t::implants {} {{2.21 4.275}}
} -returnCodes error -match glob -result "*implant range 2.21 4.275 must lie between -0.190 and 4.270 um*"

tcltest::test implant-past-bottom {an implant range 5 nm past its bottom limit is refused} -setup {scratch 3} -body {
    at12t::implants {{-0.195 2.21}}
} -returnCodes error -match glob -result "*implant range -0.195 2.21 must lie between*"

tcltest::test implant-reversed {an implant range with its ends swapped is refused} -setup {scratch 3} -body {
    at12t::implants {{2.21 -0.19}}
} -returnCodes error -match glob -result "*implant range 2.21 -0.19 must lie between*"

tcltest::test implant-garbled {a garbled implant edge fails} -setup {scratch 3} -body {
    at12t::implants {{-0.19 2.2x}}
} -returnCodes error -result "at12t: implant edge must be a number, got '2.2x'"

tcltest::test implant-tap {the tap has n+ and p+ strips across the rails beside its islands} -body {
    at12t::draw_tap
    list $at12t::nsdm $at12t::psdm
} -result {{{-0.19 0.19} {2.59 3.89}} {{0.19 1.83} {3.89 4.27}}}

tcltest::test finish-unlabelled {a cell with a port left unlabelled is refused} -setup {scratch 3} -body {
    at12t::pin A 0.69 2.21
    at12t::finish
} -returnCodes error -result "at12t: at12t_scratch_3 has no label for port Y, VPB, VNB"

tcltest::test device-option-unknown {an unknown device option is refused} -setup {scratch 3} -body {
    at12t::device nfet 0.69 0.675 0.65 0.15 -source open
} -returnCodes error -match glob -result "*unknown device option '-source'*"

tcltest::test device-option-unpaired {a device option without its value is refused} -setup {scratch 3} -body {
    at12t::device nfet 0.69 0.675 0.65 0.15 -drain
} -returnCodes error -match glob -result "*device options come in pairs*"

tcltest::test device-drain-garbled {a drain that is neither contact nor open is refused} -setup {scratch 3} -body {
    at12t::device nfet 0.69 0.675 0.65 0.15 -drain shut
} -returnCodes error -match glob -result "*drain must be contact or open, got 'shut'*"

tcltest::test device-gap-short {a contact gap just under the minimum is refused} -setup {scratch 3} -body {
    at12t::device nfet 0.69 0.675 0.65 0.15 -gap 0.045
} -returnCodes error -match glob -result "*nfet contact gap 0.045 um is below the 0.05 um minimum*"

tcltest::test device-gap-garbled {a garbled contact gap is refused} -setup {scratch 3} -body {
    at12t::device nfet 0.69 0.675 0.65 0.15 -gap 0.05x
} -returnCodes error -match glob -result "*nfet contact gap must be a number, got '0.05x'*"

tcltest::test device-odd-length {a gate of an odd number of grid steps is centred on a half step} -setup {scratch 3} -body {
    list [catch {at12t::device nfet 0.6925 0.675 0.65 0.155}] \
        [catch {at12t::device nfet 0.69 0.675 0.65 0.155} message] $message
} -result {0 1 {at12t: device gate edge 0.6125 um is off the 0.005 um grid}}

tcltest::test trim-off-grid {an erasure off the grid is refused} -setup {scratch 3} -body {
    at12t::trim poly 0.4325 0.17 0.435 1.08
} -returnCodes error -result {at12t: trim edge 0.4325 um is off the 0.005 um grid}

tcltest::test device-unknown {an unknown device kind is refused} -setup {scratch 3} -body {
    at12t::device nokit_nfet 0.69 0.675 0.65 0.15
} -returnCodes error -match glob -result "*unknown device kind 'nokit_nfet'*"

tcltest::test contact-margin {a poly contact 5 nm inside the side margin is refused} -setup {scratch 3} -body {
    at12t::poly_contact 0.315 2.21
} -returnCodes error -match glob -result "*closer than 0.32 um to a side edge*"

tcltest::test contact-at-margin {a poly contact on the side margin is drawn} -setup {scratch 3} -body {
    at12t::poly_contact 0.32 2.21
} -result {}

tcltest::test build-unknown-cell {an unknown cell name fails and lists the known cells} -body {
    at12t::build at12t_inv_3 build/tests/gds build/tests/lef
} -returnCodes error -match glob -result "at12t: unknown cell 'at12t_inv_3', known cells are *at12t_inv_1*"

tcltest::test build-script-unknown {the build script exits 2 on an unknown cell} -body {
    set code [catch {exec magic -dnull -noconsole -rcfile $magicrc cells/build.tcl \
        --gds build/tests/gds --lef build/tests/lef at12t_inv_3 2>@1} output]
    list $code [string match "*unknown cell 'at12t_inv_3'*" $output]
} -result {1 1}

tcltest::test build-script-no-cell {the build script fails when no cell is named} -body {
    set code [catch {exec magic -dnull -noconsole -rcfile $magicrc cells/build.tcl \
        --gds build/tests/gds --lef build/tests/lef 2>@1} output]
    list $code [string match "*no cell named*" $output]
} -result {1 1}

# Every registered cell is drawn on a whole number of sites
foreach name [at12t::known_cells] {
    tcltest::test width-$name "$name is a whole number of sites wide" -body {
        at12t::generate $name
        lassign [property FIXED_BBOX] x1 y1 x2 y2
        list [expr {($x2 - $x1) % round($at12t::site_width / $at12t::grid)}] \
            [expr {($y2 - $y1) * $at12t::grid}]
    } -result {0 4.08}
}

# p-device length of the logic cells

# Set a length, return what was set or the error, and put the old one back
proc p_length_try {value} {
    set saved [at12t::p_length]
    set code [catch {at12t::p_length $value} result]
    at12t::p_length $saved
    return [list $code $result]
}

tcltest::test p-length-minimum {0.15 um, the minimum, is kept} -body {
    p_length_try 0.15
} -result {0 0.150}

tcltest::test p-length-below {a length 5 nm under the minimum is refused} -body {
    p_length_try 0.145
} -result {1 {at12t: p-device length 0.145 um is below the 0.15 um minimum}}

tcltest::test p-length-below-as-typed {0.1499 um is refused, not rounded up to 0.15 um} -body {
    p_length_try 0.1499
} -result {1 {at12t: p-device length 0.1499 um is below the 0.15 um minimum}}

tcltest::test p-length-off-grid {a length 2.5 nm off the grid is refused} -body {
    p_length_try 0.1725
} -result {1 {at12t: p-device length 0.1725 um is off the 0.005 um grid}}

tcltest::test p-length-on-grid {a length on the grid past the minimum is kept} -body {
    p_length_try 0.175
} -result {0 0.175}

tcltest::test p-length-garbled {a garbled length is refused} -body {
    p_length_try 0.17x
} -result {1 {at12t: p-device length must be a decimal number, got '0.17x'}}

tcltest::test p-length-hex {a hex length, which Tcl would read, is refused} -body {
    p_length_try 0x1
} -result {1 {at12t: p-device length must be a decimal number, got '0x1'}}

tcltest::test p-length-infinite {a length that overflows a double is refused} -body {
    p_length_try 1e400
} -result {1 {at12t: p-device length '1e400' is not a finite number}}

tcltest::test p-length-empty {an empty length fails as missing} -body {
    p_length_try ""
} -result {1 {at12t: p-device length is missing}}

tcltest::test p-length-two {two lengths at once are refused} -body {
    at12t::p_length 0.17 0.18
} -returnCodes error -result {at12t: p_length takes at most one length, got '0.17 0.18'}

tcltest::test p-length-kept {a refused length leaves the template's length as it was} -body {
    set before [at12t::p_length]
    catch {at12t::p_length 0.145}
    expr {[at12t::p_length] eq $before}
} -result 1

tcltest::test p-length-below-by-a-hair {a length a hair under the minimum is refused, not snapped to it} -body {
    p_length_try 0.14999999999
} -result {1 {at12t: p-device length 0.14999999999 um is below the 0.15 um minimum}}

tcltest::test p-length-off-grid-by-a-hair {a length 0.4 pm off the grid is refused, not snapped to it} -body {
    p_length_try 0.1500004
} -result {1 {at12t: p-device length 0.1500004 um is off the 0.005 um grid}}

tcltest::test p-length-maximum {0.5 um, the maximum, is kept} -body {
    p_length_try 0.5
} -result {0 0.500}

tcltest::test p-length-past {a length 5 nm past the maximum is refused} -body {
    p_length_try 0.505
} -result {1 {at12t: p-device length 0.505 um is past the 0.5 um maximum}}

tcltest::test p-length-read-checked {a length set in the variable behind the procedure's back is refused when it is read} -body {
    set saved $at12t::p_length
    set at12t::p_length 0.12
    try {
        at12t::p_length
    } finally {
        set at12t::p_length $saved
    }
} -returnCodes error -result {at12t: p-device length 0.12 um is below the 0.15 um minimum}

# Schematic rows

tcltest::test schematic-row {a schematic row names the template's model and its sizes} -setup {scratch 3} -body {
    at12t::schematic tests/template.test {{MP1 Y A VPWR VPB pfet 1.00 0.170}}
    lrange [split [dict get $at12t::schematics at12t_scratch_3] \n] 3 5
} -result {{.subckt at12t_scratch_3 A Y VPWR VGND VPB VNB} {XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.17} .ends}

tcltest::test schematic-row-short {a schematic row without its sizes is refused} -setup {scratch 3} -body {
    at12t::schematic tests/template.test {{MP1 Y A VPWR VPB pfet}}
} -returnCodes error -result {at12t: schematic row 'MP1 Y A VPWR VPB pfet' of at12t_scratch_3 needs name drain gate source body kind w l}

tcltest::test schematic-row-kind {a schematic row of a device kind the template lacks is refused} -setup {scratch 3} -body {
    at12t::schematic tests/template.test {{MP1 Y A VPWR VPB pfet_hvt 1.00 0.15}}
} -returnCodes error -result {at12t: unknown device kind 'pfet_hvt' in the schematic of at12t_scratch_3}

tcltest::test schematic-row-off-grid {a schematic length off the grid is refused} -setup {scratch 3} -body {
    at12t::schematic tests/template.test {{MP1 Y A VPWR VPB pfet 1.00 0.1725}}
} -returnCodes error -result {at12t: pfet length 0.1725 um is off the 0.005 um grid}

tcltest::test fill-sites {a fill cell of three sites is refused before anything is drawn} -body {
    at12t::draw_fill 3
} -returnCodes error -result "at12t: a fill cell is one or two sites wide, got '3'"

tcltest::test fill-garbled {a garbled fill width is refused} -body {
    at12t::draw_fill two
} -returnCodes error -result "at12t: a fill cell is one or two sites wide, got 'two'"
