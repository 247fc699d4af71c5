* yolt__nor2_1: two-input nor, sized as sky130_fd_sc_hd__nor2_1
* function: Y = !(A | B)
* probe: pull_up
.subckt yolt__nor2_1 A B VGND VNB VPB VPWR Y
XMPA pull_up A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMPB Y B pull_up VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
