* Written by yolt cdl from yolt__nor2_1.spice
.SUBCKT yolt__nor2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMPA pull_up A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMPB Y B pull_up VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ENDS
