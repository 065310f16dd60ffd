* ideal_wired with its supply and ground wires shorted, as an extraction
* without wire resistance gives it

.subckt ideal_wired_dc A Y VPWR VGND VPB VNB
emid mid VGND VPWR VGND 0.5
sup VPWR Y mid A ideal_wired_dc_up
sdown Y VGND A mid ideal_wired_dc_down
cin A VGND 2f
rleak VPWR VGND 1e15
.model ideal_wired_dc_up sw vt=0 vh=0 ron=20k roff=1e21
.model ideal_wired_dc_down sw vt=0 vh=0 ron=10k roff=1e21
.ends ideal_wired_dc
