* Ideal buffer: 15k up, 30k down, 3 fF input, 200M leak plus 100M with A high

.subckt ideal_buf A X VPWR VGND VPB VNB
emid mid VGND VPWR VGND 0.5
sup VPWR X A mid ideal_buf_up
sdown X VGND mid A ideal_buf_down
cin A VGND 3f
rleak VPWR VGND 200meg
sleak VPWR VGND A mid ideal_buf_leak
.model ideal_buf_up sw vt=0 vh=0 ron=15k roff=1e15
.model ideal_buf_down sw vt=0 vh=0 ron=30k roff=1e15
.model ideal_buf_leak sw vt=0 vh=0 ron=100meg roff=1e15
.ends ideal_buf
