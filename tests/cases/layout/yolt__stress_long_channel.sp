* yolt__stress_long_channel: minimum-width inverter with L = 0.25 um
* function: Y = !A
.subckt yolt__stress_long_channel A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.25
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25
.ends
