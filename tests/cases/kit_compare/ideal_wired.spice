* Ideal inverter behind 0.5 ohm supply and ground wires: 20k up, 10k down,
* 2 fF input, and a leak of 1e15 ohm whatever A, so 1.8 fA at 1.8 V, which
* the supply wire would blur if the supply current were read at 1.8 V

.subckt ideal_wired A Y VPWR VGND VPB VNB
rwp VPWR vp 0.5
rwg vg VGND 0.5
emid mid vg vp vg 0.5
sup vp Y mid A ideal_wired_up
sdown Y vg A mid ideal_wired_down
cin A vg 2f
rleak vp vg 1e15
.model ideal_wired_up sw vt=0 vh=0 ron=20k roff=1e21
.model ideal_wired_down sw vt=0 vh=0 ron=10k roff=1e21
.ends ideal_wired
