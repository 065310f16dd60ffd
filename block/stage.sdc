# at12t bundled-data stage constraints
#
# The stage has no clock: its data and its request are port-to-port paths,
# and the user gives both the same budget of 1.6 ns. The data path meets
# it (1.41 ns in OpenSTA at tt). The request path through at12t_dlyr_m
# (2.00 ns) does not, so the resizer sees the matched delay as a path to
# repair, and only the delay instance's own dont_touch keeps it.

# drive and load at the ports
set_input_transition 0.1 [all_inputs]
set_load 0.010 [all_outputs]

# data path: the incrementer's carries
set_max_delay 1.6 -from [get_ports {d[*]}] -to [get_ports {q[*]}]

# request path: the matched delay, constrained as the data path is
set_max_delay 1.6 -from [get_ports req_in] -to [get_ports req_out]
