* yolt__stress_shared_unequal: nand2 whose series fingers of 0.65 and 0.42 um share a contact
* function: Y = !(A & B)
* probe: stack
.subckt yolt__stress_shared_unequal A B VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMNA stack A Y VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMNB stack B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
