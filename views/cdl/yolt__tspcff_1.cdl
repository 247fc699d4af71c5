* Written by yolt cdl from yolt__tspcff_1.spice
.SUBCKT yolt__tspcff_1 CLK D Q VGND VNB VPB VPWR
*.PININFO CLK:I D:I Q:O VGND:B VNB:B VPB:B VPWR:B
XP1 input_up D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP2 sampled CLK input_up VPB sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15
XN1 sampled D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP3 precharged CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN2 precharged sampled evaluate_down VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN3 evaluate_down CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP4 output_bar precharged VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.2
XN4 output_bar CLK output_clocked VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN6 output_clocked D output_down VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN5 output_down precharged VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPO Q output_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XNO Q output_bar VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ENDS
