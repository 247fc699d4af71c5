* yolt__stress_row_width: inverter whose fingers fill the n and p rows of the template
* function: Y = !A
.subckt yolt__stress_row_width A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.145 L=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=1.19 L=0.15
.ends
