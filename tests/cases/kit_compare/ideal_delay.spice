* Ideal delay cell: an inner node of 10 fF falls through 100k when A rises
* and rises through 5k when A falls, then an inverter of 10k up and down,
* 2 fF input, and a leak of 100M plus 50M with A high

.subckt ideal_delay A Y VPWR VGND VPB VNB
emid mid VGND VPWR VGND 0.5
sinnerup VPWR n mid A ideal_delay_reset
sinnerdown n VGND A mid ideal_delay_slow
sup VPWR Y mid n ideal_delay_out
sdown Y VGND n mid ideal_delay_out
cin A VGND 2f
cn n VGND 10f
rleak VPWR VGND 100meg
sleak VPWR VGND A mid ideal_delay_leak
.model ideal_delay_reset sw vt=0 vh=0 ron=5k roff=1e15
.model ideal_delay_slow sw vt=0 vh=0 ron=100k roff=1e15
.model ideal_delay_out sw vt=0 vh=0 ron=10k roff=1e15
.model ideal_delay_leak sw vt=0 vh=0 ron=50meg roff=1e15
.ends ideal_delay
