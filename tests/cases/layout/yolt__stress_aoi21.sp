* yolt__stress_aoi21: Y = !((A & B) | D), a series pair beside a single pull-down, the ordering step on three gates
* function: Y = !((A & B) | D)
.subckt yolt__stress_aoi21 A B D VGND VNB VPB VPWR Y
XPA middle A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XPB middle B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XPD Y D middle VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XNA Y A stack VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XNB stack B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XND Y D VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
