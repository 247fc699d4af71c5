* yolt__stress_tie_low: tie-low output, an nfet whose gate is tied to VPWR
* function: LO = 0
.subckt yolt__stress_tie_low LO VGND VNB VPB VPWR
XMN LO VPWR VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
