* yolt__stress_one_micron: inverter with L = 1.0 um, the longest channel the generator draws
* function: Y = !A
.subckt yolt__stress_one_micron A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1.0
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
.ends
