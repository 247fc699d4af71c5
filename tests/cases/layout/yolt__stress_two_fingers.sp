* yolt__stress_two_fingers: inverter of two fingers in each row, output contact between the gates
* function: Y = !A
.subckt yolt__stress_two_fingers A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=2.0 L=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=1.3 L=0.15
.ends
