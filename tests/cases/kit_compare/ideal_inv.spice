* Ideal inverter: 20k up, 10k down, 2 fF input, 100M leak plus 50M with A high

.subckt ideal_inv A Y VPWR VGND VPB VNB
emid mid VGND VPWR VGND 0.5
sup VPWR Y mid A ideal_inv_up
sdown Y VGND A mid ideal_inv_down
cin A VGND 2f
rleak VPWR VGND 100meg
sleak VPWR VGND A mid ideal_inv_leak
.model ideal_inv_up sw vt=0 vh=0 ron=20k roff=1e15
.model ideal_inv_down sw vt=0 vh=0 ron=10k roff=1e15
.model ideal_inv_leak sw vt=0 vh=0 ron=50meg roff=1e15
.ends ideal_inv
