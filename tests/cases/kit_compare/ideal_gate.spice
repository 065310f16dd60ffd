* Ideal delay gate with the kit's port order: an inverter of 10k up and down
* on a 5 fF inner node, then one of 20k up and 40k down, 1 fF input, and a
* leak of 100M plus 50M with A high

.subckt ideal_gate A VGND VNB VPB VPWR X
emid mid VGND VPWR VGND 0.5
sinnerup VPWR n mid A ideal_gate_inner
sinnerdown n VGND A mid ideal_gate_inner
sup VPWR X mid n ideal_gate_up
sdown X VGND n mid ideal_gate_down
cin A VGND 1f
cn n VGND 5f
rleak VPWR VGND 100meg
sleak VPWR VGND A mid ideal_gate_leak
.model ideal_gate_inner sw vt=0 vh=0 ron=10k roff=1e15
.model ideal_gate_up sw vt=0 vh=0 ron=20k roff=1e15
.model ideal_gate_down sw vt=0 vh=0 ron=40k roff=1e15
.model ideal_gate_leak sw vt=0 vh=0 ron=50meg roff=1e15
.ends ideal_gate
