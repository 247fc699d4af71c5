* yolt__nand2_1: two-input nand, sized as sky130_fd_sc_hd__nand2_1
* function: Y = !(A & B)
* probe: pull_down
.subckt yolt__nand2_1 A B VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMNA Y A pull_down VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMNB pull_down B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
