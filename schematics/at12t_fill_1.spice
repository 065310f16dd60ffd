* at12t_fill_1 schematic, written by cells/fill.tcl
* generated file: change the generator and draw the cell again (make views)

.subckt at12t_fill_1 VPWR VGND VPB VNB
.ends
