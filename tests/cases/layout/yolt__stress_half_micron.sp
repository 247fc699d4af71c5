* yolt__stress_half_micron: inverter with L = 0.5 um on both devices
* function: Y = !A
.subckt yolt__stress_half_micron A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.5
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.5
.ends
