* Written by yolt cdl from yolt__inv_4.spice
.SUBCKT yolt__inv_4 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=4.0 L=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=2.6 L=0.15
.ENDS
