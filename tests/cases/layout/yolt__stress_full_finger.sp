* yolt__stress_full_finger: inverter with one 1.1 um finger in each row
* function: Y = !A
.subckt yolt__stress_full_finger A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.1 L=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=1.1 L=0.15
.ends
