* at12t_inv_1 schematic, written by cells/inv.tcl
* generated file: change the generator and draw the cell again (make views)

.subckt at12t_inv_1 A Y VPWR VGND VPB VNB
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.17
.ends
