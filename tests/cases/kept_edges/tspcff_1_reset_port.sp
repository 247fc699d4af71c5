* yolt__tspcff_1 with a port that the kept-edge bench does not drive
.subckt yolt__tspcff_1 CLK D Q RESET_B VGND VNB VPB VPWR
XNO Q D VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
