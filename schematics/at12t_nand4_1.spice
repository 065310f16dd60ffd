* at12t_nand4_1 schematic, written by cells/nand4.tcl
* generated file: change the generator and draw the cell again (make views)

.subckt at12t_nand4_1 A B C D Y VPWR VGND VPB VNB
XMN1 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 N2 C N3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 N3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.17
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.17
XMP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.17
XMP4 Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.17
.ends
