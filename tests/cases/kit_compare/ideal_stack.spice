* Ideal inverter with the kit's port order and fixed 0.8 V switching, 10k up,
* 20k down, 1 fF input, and a leak of two 1T resistors in series through n1

.subckt ideal_stack A VGND VNB VPB VPWR Y
sup VPWR Y VGND A ideal_stack_up
sdown Y VGND A VGND ideal_stack_down
cin A VGND 1f
rtop VPWR n1 1e12
rbottom n1 VGND 1e12
.model ideal_stack_up sw vt=-0.8 vh=0 ron=10k roff=1e18
.model ideal_stack_down sw vt=0.8 vh=0 ron=20k roff=1e18
.ends ideal_stack
