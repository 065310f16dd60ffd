* at12t tap cell bench

* Feed the rails and the wells from sources of their own
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0

xtap vpwr vgnd vpb vnb at12t_tap

* Read the DC currents with the wells on their rails
.control
op
let tap_rail_leak_pa = abs(vpwr#branch) * 1e12
let tap_well_leak_pa = max(abs(vpb#branch), abs(vnb#branch)) * 1e12
print tap_rail_leak_pa
print tap_well_leak_pa
.endc

.end
