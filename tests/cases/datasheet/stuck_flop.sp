* a flip-flop whose output is held at VGND, so that no clock edge stores 1
.subckt yolt__stuck_1 CLK D Q VGND VNB VPB VPWR
XN1 Q VPWR VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN2 VGND CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN3 VGND D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP1 VPWR VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ends
