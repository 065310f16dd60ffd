* at12t_buf_2 schematic

.subckt at12t_buf_2 A X VPWR VGND VPB VNB
XMN1 XB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 XB A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN2 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP3 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
