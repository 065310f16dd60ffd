* at12t_tap schematic, written by cells/tap.tcl
* generated file: change the generator and draw the cell again (make views)

.subckt at12t_tap VPWR VGND VPB VNB
.ends
