* yolt__stress_series_stack: nand2 with a series nfet stack of equal widths
* function: Y = !(A & B)
* probe: stack
.subckt yolt__stress_series_stack A B VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMNA stack A Y VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMNB stack B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
