* Written by yolt cdl from yolt__nand2_1.spice
.SUBCKT yolt__nand2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMNA Y A pull_down VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMNB pull_down B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ENDS
