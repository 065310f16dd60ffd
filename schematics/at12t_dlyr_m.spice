* at12t_dlyr_m schematic, written by cells/dlyr.tcl from the template schematics/dlyr.tcl
* Mn2 L = 4.520 um in 4 segments: 1.130, 1.130, 1.130, 1.130 um
* generated file: change the generator and draw the cell again (make views for the library's cells)

.subckt at12t_dlyr_m A Y VPWR VGND VPB VNB
XMP1 S1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMN3 S1 S1 N3 VNB sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15
XMN1 N2 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMP3 P23 S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.00 l=0.15
XMP2 S2 S2 P23 VPB sky130_fd_pr__pfet_01v8 w=2.00 l=0.15
XMN4 S2 S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 P45 P45 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMP5 S3 S2 P45 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMN5 S3 S2 N56 VNB sky130_fd_pr__nfet_01v8_lvt w=1.50 l=0.15
XMN6 N56 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.50 l=0.15
XMP6 S3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.50 l=0.15
XMPO Y S3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMNO Y S3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN2_1 N3 VPWR J1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.61 l=1.130
XMN2_2 J1 VPWR J2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.61 l=1.130
XMN2_3 J2 VPWR J3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.61 l=1.130
XMN2_4 J3 VPWR N2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.61 l=1.130
XMR0 N3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMR1 J1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMR2 J2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMR3 J3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMR4 N2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
