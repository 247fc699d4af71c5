* yolt__stress_uneven_fold: inverter whose fingers cannot share W equally on the 5 nm grid
* function: Y = !A
.subckt yolt__stress_uneven_fold A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.6 L=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=1.105 L=0.15
.ends
