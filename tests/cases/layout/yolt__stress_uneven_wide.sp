* yolt__stress_uneven_wide: inverter whose two fingers per row differ by one 5 nm grid step
* function: Y = !A
.subckt yolt__stress_uneven_wide A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=2.285 L=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=2.005 L=0.15
.ends
