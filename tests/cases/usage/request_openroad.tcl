# Request line through OpenROAD

# Read the technology, the library and the netlist
read_lef $env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef lef/at12t_site.lef
foreach cell {at12t_inv_1 at12t_buf_2 at12t_nand4_1 at12t_tap at12t_dlyr_m} {
    read_lef lef/$cell.lef
}
read_liberty lib/at12t_tt_025C_1v80.lib
read_verilog tests/cases/usage/request.v
link_design request

# Constrain the request line to 1 ns, so that the delay cell shows as a setup violation
create_clock -name clock -period 1.0
set_input_delay 0 -clock clock [get_ports req_in]
set_output_delay 0 -clock clock [get_ports req_out]

# Print the instances left after a step
proc report_cells {step} {
    puts "request: cells after $step: [lsort [lmap cell [get_cells *] {get_full_name $cell}]]"
}

# Keep every delay cell through the optimisation
set_dont_touch [get_cells -hierarchical -filter "ref_name == at12t_dlyr_m" *]

# Floor-plan three rows of the at12t site, then remove buffers as the flow does
initialize_floorplan -site at12t -die_area {0 0 40 20} -core_area {5.06 4.08 34.96 16.32}
remove_buffers
report_cells remove_buffers

# Place, then repair with the platform's wire parasitics
make_tracks
place_pins -hor_layers met3 -ver_layers met2
global_placement -skip_initial_place
detailed_placement
source $env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
estimate_parasitics -placement
repair_design
report_cells repair_design
repair_timing
report_cells repair_timing
report_worst_slack -max -digits 3
