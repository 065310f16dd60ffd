* Ports split over continuation lines

.subckt continued_inv A
+ Y VPWR
+ VGND VPB VNB
r1 A Y 1k
.ends continued_inv
