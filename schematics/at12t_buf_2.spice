* at12t_buf_2 schematic, written by cells/buf.tcl
* generated file: change the generator and draw the cell again (make views)

.subckt at12t_buf_2 A X VPWR VGND VPB VNB
XMN1 XB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 XB A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.17
XMN2 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.17
XMP3 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.17
.ends
