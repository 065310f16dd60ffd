# at12t bundled stage: GDS from the routed DEF with Magic
#
# Run from the project's root after block/flow.tcl (make block):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc block/gds.tcl
# It reads the cells' GDS from build/gds as they are drawn now, the
# platform's technology LEF for its vias, and build/block/at12t_stage.def,
# and writes build/block/at12t_stage.gds.

namespace eval block {
    variable design at12t_stage
    variable out build/block
}

proc block::write_gds {} {
    variable design
    variable out
    set platform $::env(FLOW_HOME)/platforms/sky130hd
    set tlef $platform/lef/sky130_fd_sc_hd.tlef
    set def [file join $out $design.def]
    set gds [file join $out $design.gds]
    foreach path [list $tlef $def] {
        if {![file isfile $path]} {
            error "$path is missing"
        }
    }
    set cells [lsort [glob -nocomplain build/gds/at12t_*.gds]]
    if {$cells eq ""} {
        error "no cell GDS in build/gds; run make cells first"
    }
    drc off

    # read the cells as drawn, keeping their GDS as it is
    gds readonly true
    gds rescale false
    foreach cell $cells {
        gds read $cell
    }
    puts "block: [llength $cells] cells read from build/gds"

    # read the platform's vias, then the routed block
    lef read $tlef
    file delete $gds
    def read $def
    if {$design ni [cellname list allcells]} {
        error "Magic read no cell $design from $def"
    }
    load $design
    puts "block: $design read from $def"

    # write the block with its cells
    gds write $gds
    if {![file isfile $gds]} {
        error "Magic wrote no $gds"
    }
    puts "block: $gds written"
}

if {[catch {block::write_gds} message]} {
    puts "block: GDS not written: $message"
    exit 1
}
exit 0
