* at12t fill cell bench

* Feed the rails and the wells from sources of their own
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0

xfill1 vpwr vgnd vpb vnb at12t_fill_1
xfill2 vpwr vgnd vpb vnb at12t_fill_2

* Read the DC current that both fill cells draw from VPWR and from the
* n-well supply, with the wells on their rails
.control
op
let fill_rail_leak_pa = abs(vpwr#branch) * 1e12
let fill_well_leak_pa = abs(vpb#branch) * 1e12
print fill_rail_leak_pa
print fill_well_leak_pa
.endc

.end
