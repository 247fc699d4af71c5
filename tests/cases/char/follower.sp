* yolt__inv_1 with a function that its devices do not compute
* function: Y = A
.subckt yolt__inv_1 A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
