* yolt__stress_five_fingers: inverter folded into five fingers in each row
* function: Y = !A
.subckt yolt__stress_five_fingers A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=5.5 L=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=5.0 L=0.15
.ends
