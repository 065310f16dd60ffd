* at12t_tap schematic

.subckt at12t_tap VPWR VGND VPB VNB
.ends
