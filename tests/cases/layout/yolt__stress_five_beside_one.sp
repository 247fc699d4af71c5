* yolt__stress_five_beside_one: a buffer whose first stage is one finger and whose output stage folds into five
* function: X = A
* probe: mid
.subckt yolt__stress_five_beside_one A VGND VNB VPB VPWR X
XP0 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XN0 mid A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP1 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=5.5 L=0.15
XN1 X mid VGND VNB sky130_fd_pr__nfet_01v8 W=5.0 L=0.15
.ends
