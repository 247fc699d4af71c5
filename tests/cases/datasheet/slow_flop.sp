* a cell whose output follows D through 340 kohm, so that with 6 fF it crosses half the supply in each phase and
* never comes within 0.5 % of its rail
.subckt yolt__slow_1 CLK D Q VGND VNB VPB VPWR
XP1 mid D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15
XN1 mid D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP2 drive mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15
XN2 drive mid VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
R1 drive Q 340k
XN3 VGND CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
