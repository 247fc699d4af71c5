* yolt__stress_wide_fold: inverter folded into several fingers (pfet 4.4 um, nfet 3.0 um)
* function: Y = !A
.subckt yolt__stress_wide_fold A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=4.4 L=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=3.0 L=0.15
.ends
