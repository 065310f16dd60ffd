# p-device length: the build option and the sweep's figures

source [file join [pwd] benches p_length.tcl]

namespace eval p_length_test {
    variable scratch [file join [pwd] build tests p_length]
    variable magicrc $::env(PDK_ROOT)/$::env(PDK)/libs.tech/magic/$::env(PDK).magicrc
}

# Run the cell build with the given words; returns its exit status and the
# first line of its output that starts with at12t:
proc p_length_test::build {args} {
    variable magicrc
    set status 0
    if {[catch {exec magic -dnull -noconsole -rcfile $magicrc cells/build.tcl {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    set line [lsearch -inline -regexp [split $output \n] {^at12t: }]
    return [list $status $line]
}

proc p_length_test::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Row of the sweep with the given worst ratios
proc p_length_test::row {length rise leak} {
    return [dict create length $length rise_worst $rise leak_worst $leak]
}

# Build option

tcltest::test p-length-build-study {--p-length draws inv_1 with its p device at that length, in the study's folders} -setup {
    file delete -force $p_length_test::scratch
} -body {
    set folder $p_length_test::scratch
    lassign [p_length_test::build --p-length 0.19 --gds $folder/gds --lef $folder/lef \
        --schematics $folder/schematics at12t_inv_1] code
    set text [p_length_test::read_text $folder/schematics/at12t_inv_1.spice]
    list $code [regexp -line -inline {^XMP1 .*$} $text] [file exists $folder/gds/at12t_inv_1.gds]
} -result {0 {{XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.19}} 1}

tcltest::test p-length-build-generated {a drawn schematic says that it is generated and by what} -body {
    set lines [split [p_length_test::read_text $p_length_test::scratch/schematics/at12t_inv_1.spice] \n]
    lrange $lines 0 1
} -result {{* at12t_inv_1 schematic, written by cells/inv.tcl} {* generated file: change the generator and draw the cell again (make views)}}

tcltest::test p-length-build-library-folder {--p-length refuses the library's LEF folder} -body {
    set folder $p_length_test::scratch
    p_length_test::build --p-length 0.19 --gds $folder/gds --lef build/lef --schematics $folder/s at12t_inv_1
} -result {2 {at12t: --p-length draws into a study's folder, not build/lef}}

tcltest::test p-length-build-committed {--p-length refuses the committed schematics folder} -body {
    set folder $p_length_test::scratch
    p_length_test::build --p-length 0.19 --gds $folder/gds --lef $folder/lef --schematics schematics at12t_inv_1
} -result {2 {at12t: --p-length draws into a study's folder, not schematics}}

tcltest::test p-length-build-committed-lef {--p-length refuses the committed LEF folder} -body {
    set folder $p_length_test::scratch
    p_length_test::build --p-length 0.19 --gds $folder/gds --lef lef --schematics $folder/s at12t_inv_1
} -result {2 {at12t: --p-length draws into a study's folder, not lef}}

tcltest::test p-length-build-buf2-short {buf_2 refuses a length under 0.17 um, where its X bar has no room} -body {
    set folder $p_length_test::scratch/short
    p_length_test::build --p-length 0.16 --gds $folder/gds --lef $folder/lef --schematics $folder/s at12t_buf_2
} -result {2 {at12t: at12t_buf_2 has no room for its X bar between the inner node's pad and the far supply contact at a p-device length of 0.160 um; it needs 0.17 um or more}}

tcltest::test p-length-build-no-schematics {--p-length without a schematic folder of its own is refused} -body {
    set folder $p_length_test::scratch
    p_length_test::build --p-length 0.19 --gds $folder/gds --lef $folder/lef at12t_inv_1
} -result {2 {at12t: --p-length needs --schematics, a folder of the study's own}}

tcltest::test p-length-build-dlyr {--p-length with --dlyr is refused} -body {
    p_length_test::build --dlyr 3.2 --p-length 0.19
} -result {2 {at12t: --p-length goes with the logic cells, not with --dlyr}}

tcltest::test p-length-build-below {--p-length 5 nm under the minimum is refused before anything is drawn} -body {
    set folder $p_length_test::scratch/below
    list {*}[p_length_test::build --p-length 0.145 --gds $folder/gds --lef $folder/lef \
        --schematics $folder/s at12t_inv_1] [file exists $folder/gds]
} -result {2 {at12t: p-device length 0.145 um is below the 0.15 um minimum} 0}

tcltest::test p-length-build-nand4-odd {nand4_1 refuses a length off the 0.01 um steps that its n row needs} -body {
    set folder $p_length_test::scratch/odd
    p_length_test::build --p-length 0.175 --gds $folder/gds --lef $folder/lef --schematics $folder/s at12t_nand4_1
} -result {2 {at12t: at12t_nand4_1 needs a p-device length in 0.01 um steps, so that its n devices share the p devices' pitch; got 0.175 um}}

# Lengths

tcltest::test p-length-list {lengths are read on the grid and in order} -body {
    p_length::length_list "0.15 0.165, 0.2"
} -result {0.150 0.165 0.200}

tcltest::test p-length-list-below {a length 5 nm under 0.15 um is refused} -body {
    p_length::length_list "0.145 0.16"
} -returnCodes error -result {p_length: length 0.145 um is below the 0.15 um minimum}

tcltest::test p-length-list-off-grid {a length off the grid is refused} -body {
    p_length::length_list "0.15 0.1625"
} -returnCodes error -result {p_length: length 0.1625 um is off the 0.005 um grid}

tcltest::test p-length-list-garbled {a garbled length is refused} -body {
    p_length::length_list "0.15 0.l6"
} -returnCodes error -result {p_length: length '0.l6' is not a decimal number}

tcltest::test p-length-list-order {a length that does not rise is refused} -body {
    p_length::length_list "0.16 0.15"
} -returnCodes error -result {p_length: lengths must rise and appear once, got 0.150 after 0.160}

tcltest::test p-length-list-empty {an empty list is refused} -body {
    p_length::length_list " "
} -returnCodes error -result {p_length: no length given}

tcltest::test p-length-name {a study cell is named by its length in nm} -body {
    list [p_length::study_name inv_1 0.170] [p_length::study_name nand4_1 0.2]
} -result {at12t_inv_1_p170 at12t_nand4_1_p200}

# Worst state

tcltest::test p-length-worst-first {the worst state is found when it comes first} -body {
    p_length::worst_state {0 4e-12 1 1e-12} {0 1e-12 1 1e-12}
} -result {4.0 0}

tcltest::test p-length-worst-last {the worst state is found when it comes last} -body {
    p_length::worst_state {0 1e-12 1 4e-12} {0 1e-12 1 1e-12}
} -result {4.0 1}

tcltest::test p-length-worst-kit-side {a lower kit figure makes the worse ratio} -body {
    p_length::worst_state {0 2e-12 1 2e-12} {0 2e-12 1 0.5e-12}
} -result {4.0 1}

tcltest::test p-length-worst-missing {a state the kit's cell lacks fails} -body {
    p_length::worst_state {0 1e-12 1 1e-12} {0 1e-12}
} -returnCodes error -result {p_length: the kit's cell has no leakage figure in state 1}

tcltest::test p-length-worst-extra {a state only the kit's cell has fails} -body {
    p_length::worst_state {0 1e-12} {0 1e-12 1 1e-12}
} -returnCodes error -result {p_length: the kit's cell has 2 leakage states and ours 1}

tcltest::test p-length-worst-zero {a leakage of zero fails} -body {
    p_length::worst_state {0 0 1 1e-12} {0 1e-12 1 1e-12}
} -returnCodes error -result {p_length: leakage in state 0 is not positive (0 against 1e-12 W)}

tcltest::test p-length-worst-none {no figures fail} -body {
    p_length::worst_state {} {}
} -returnCodes error -result {p_length: no leakage figures to compare}

# Pick

tcltest::test p-length-pick-least-first {the least leakage ratio wins when it comes first} -body {
    p_length::pick [list [p_length_test::row 0.17 0.9 3.0] [p_length_test::row 0.18 0.9 5.0]]
} -result {0.17 0}

tcltest::test p-length-pick-least-last {the least leakage ratio wins when it comes last} -body {
    p_length::pick [list [p_length_test::row 0.17 0.9 5.0] [p_length_test::row 0.18 0.9 1.5]]
} -result {0.18 1}

tcltest::test p-length-pick-rise-past {a length whose rise is just past the kit's is passed over} -body {
    p_length::pick [list [p_length_test::row 0.17 0.99 5.0] [p_length_test::row 0.18 1.001 1.5]]
} -result {0.17 0}

tcltest::test p-length-pick-rise-equal {a length whose rise equals the kit's is kept} -body {
    p_length::pick [list [p_length_test::row 0.17 0.99 5.0] [p_length_test::row 0.18 1.0 1.5]]
} -result {0.18 1}

tcltest::test p-length-pick-leak-past {a leakage ratio just past the aim is picked but does not meet it} -body {
    p_length::pick [list [p_length_test::row 0.18 0.9 2.001]]
} -result {0.18 0}

tcltest::test p-length-pick-tie {the shorter of two equal ratios wins, in either order} -body {
    list [p_length::pick [list [p_length_test::row 0.18 0.9 2.0] [p_length_test::row 0.17 0.9 2.0]]] \
        [p_length::pick [list [p_length_test::row 0.17 0.9 2.0] [p_length_test::row 0.18 0.9 2.0]]]
} -result {{0.17 1} {0.17 1}}

tcltest::test p-length-pick-none {no length is picked when every rise is past the kit's} -body {
    p_length::pick [list [p_length_test::row 0.17 1.1 1.0]]
} -result {{} 0}

# Renamed netlists (kit_compare::renamed, which the sweep uses)

tcltest::test compare-renamed {the .subckt and .ends lines of the cell take the new name, nothing else} -setup {
    file mkdir $p_length_test::scratch
    set path $p_length_test::scratch/cell.spice
    set channel [open $path w]
    puts $channel "* at12t_inv_1\n.subckt at12t_inv_1 A Y VPWR VGND VPB VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends at12t_inv_1"
    close $channel
} -body {
    kit_compare::renamed $path at12t_inv_1 at12t_inv_1_p170 $p_length_test::scratch/renamed.spice
    p_length_test::read_text $p_length_test::scratch/renamed.spice
} -result "* at12t_inv_1\n.subckt at12t_inv_1_p170 A Y VPWR VGND VPB VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends at12t_inv_1_p170\n"

tcltest::test compare-renamed-missing {a netlist without the cell fails} -setup {
    set path $p_length_test::scratch/other.spice
    set channel [open $path w]
    puts $channel ".subckt nokit_inv_1 A Y\n.ends"
    close $channel
} -body {
    kit_compare::renamed $path at12t_inv_1 x $p_length_test::scratch/x.spice
} -returnCodes error -match glob -result "kit_compare: */other.spice has 0 .subckt at12t_inv_1 lines, not one"

tcltest::test compare-renamed-no-file {a missing netlist fails} -body {
    kit_compare::renamed $p_length_test::scratch/none.spice at12t_inv_1 x $p_length_test::scratch/x.spice
} -returnCodes error -match glob -result "kit_compare: netlist of at12t_inv_1 */none.spice does not exist"

# Options

tcltest::test p-length-option-unknown {an unknown option is refused} -body {
    p_length::main {--length 0.17}
} -returnCodes error -match glob -result "p_length: unknown option '--length'*"

tcltest::test p-length-option-unpaired {an option without its value is refused} -body {
    p_length::main {--lengths}
} -returnCodes error -match glob -result "p_length: options come in pairs*"
