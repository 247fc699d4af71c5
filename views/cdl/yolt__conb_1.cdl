* Written by yolt cdl from yolt__conb_1.spice
.SUBCKT yolt__conb_1 HI LO VGND VNB VPB VPWR
*.PININFO HI:O LO:O VGND:B VNB:B VPB:B VPWR:B
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPD HI HI VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMND LO LO VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS
