# at12t bundled stage: place and route with OpenROAD
#
# Run from the project's root: openroad -exit -no_init block/flow.tcl
# (make block). It reads the sky130hd platform from FLOW_HOME and the
# library's committed LEF and typical Liberty, and writes
# build/block/at12t_stage.def and .odb whatever masters remain in the
# design: it stops only on a tool error.

set platform $::env(FLOW_HOME)/platforms/sky130hd
set out build/block
set design at12t_stage
file mkdir $out

# Report each step's own time and the time since the start as the flow goes
set started [clock milliseconds]
set last $started
proc step {name} {
    set now [clock milliseconds]
    puts [format "block: %-20s %6.1f s  (%.1f s in all)" $name \
        [expr {($now - $::last) / 1000.0}] [expr {($now - $::started) / 1000.0}]]
    set ::last $now
}

# Read the platform's technology, the library's site and cells, the
# typical Liberty and the stage
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef lef/at12t_site.lef
foreach lef [lsort [glob lef/at12t_*.lef]] {
    if {[file tail $lef] ne "at12t_site.lef"} {
        read_lef $lef
    }
}
read_liberty lib/at12t_tt_025C_1v80.lib
read_verilog block/stage.v
link_design $design
read_sdc block/stage.sdc
source $platform/setRC.tcl

# Report the data and request paths at tt before placement, with the
# ports' loads alone: the margin that the stage is sized for
report_checks -from [get_ports {d[*]}] -to [get_ports {q[*]}] -group_path_count 3 \
    -endpoint_path_count 1 -format end -digits 3
report_checks -from [get_ports req_in] -to [get_ports req_out] -format end -digits 3
step "read"

# Floorplan: nine rows of 64 sites (29.44 um by 36.72 um), 4.6 um from
# the die's side edges and 4.08 um from its top and bottom, so that the
# cells' li1 pins lie on the platform's li1 tracks; the platform's power
# grid stops with PDN-0185 on a smaller core
initialize_floorplan -site at12t \
    -die_area {0 0 38.64 44.88} \
    -core_area {4.6 4.08 34.04 40.8}
source $platform/make_tracks.tcl
step "floorplan"

# Taps: a checkerboard of at12t_tap 14 um apart, so that every cell lies
# within 15 um of a tap along both wells
tapcell -distance 14 -tapcell_master at12t_tap
step "taps"

# Power grid: the platform's met1 rails on the cells' rails, met4 and met5
# straps above
source $platform/pdn.tcl
pdngen
step "power grid"

# Pins on the die's edge, on the platform's pin layers
place_pins -hor_layers met3 -ver_layers met2
step "pins"

global_placement -density 0.5
step "global placement"

# Keep the hand-written stage as it is drawn: every logic instance is
# dont_touch, and the delay instance gets its own line, without which the
# resizer removes it as a buffer on a path that fails its constraint
set_dont_touch [get_cells -filter "ref_name != at12t_dlyr_m" *]
set_dont_touch [get_cells -filter "ref_name == at12t_dlyr_m" *]

# Optimise against the stage's constraints, as a normal flow does
estimate_parasitics -placement
remove_buffers
repair_design
step "repair design"

detailed_placement
check_placement -verbose
step "detailed placement"

estimate_parasitics -placement
repair_timing
detailed_placement
check_placement -verbose
step "repair timing"

# Fill every gap in the rows, widest fill first
filler_placement {at12t_fill_2 at12t_fill_1}
check_placement -verbose
step "fill"

# Route signals on met1 to met5
set_routing_layers -signal met1-met5
global_route
step "global route"
detailed_route -output_drc $out/$design.route_drc.rpt -verbose 1
step "detailed route"

# Write the routed block
write_def $out/$design.def
write_db $out/$design.odb
write_verilog $out/$design.v
step "written"

# Report the block: instances by master, utilisation, and the data and
# request paths at tt on the wiring that OpenRCX extracts with the
# platform's rules
report_cell_usage -verbose
report_design_area
define_process_corner -ext_model_index 0 tt
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $out/$design.spef
read_spef $out/$design.spef
report_checks -from [get_ports {d[*]}] -to [get_ports {q[*]}] -group_path_count 3 \
    -endpoint_path_count 1 -format end -digits 3
report_checks -from [get_ports req_in] -to [get_ports req_out] -format end -digits 3
step "reported"
