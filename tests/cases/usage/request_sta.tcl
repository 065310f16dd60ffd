# Request line in OpenSTA
read_liberty lib/at12t_tt_025C_1v80.lib
read_verilog tests/cases/usage/request.v
link_design request
report_checks -unconstrained -endpoint_path_count 2 -digits 3
