* yolt__conb_1 with constants that its devices do not give
* function: HI = 0
* function: LO = 1
.subckt yolt__conb_1 HI LO VGND VNB VPB VPWR
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPD HI HI VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMND LO LO VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
