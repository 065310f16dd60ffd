* at12t tap cell bench

* Feed the rails and the wells from sources of their own
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0

xtap vpwr vgnd vpb vnb at12t_tap

* Read the DC current between the rails with the wells on their rails
.control
op
let tap_rail_leak_pa = abs(vpwr#branch) * 1e12
print tap_rail_leak_pa
.endc

.end
