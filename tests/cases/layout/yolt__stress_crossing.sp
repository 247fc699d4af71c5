* yolt__stress_crossing: Y = A | B | D | GATE as a four-input NAND of the inverted inputs, so that the four
* inverted nets cross the columns between their inverters and the NAND
* function: Y = A | B | D | GATE
* probe: a_bar b_bar d_bar gate_bar
.subckt yolt__stress_crossing A B D GATE VGND VNB VPB VPWR Y
XPA a_bar A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNA a_bar A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPB b_bar B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNB b_bar B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPD d_bar D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XND d_bar D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPG gate_bar GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNG gate_bar GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP1 Y a_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP2 Y b_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP3 Y d_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP4 Y gate_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN1 Y a_bar stack_1 VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XN2 stack_1 b_bar stack_2 VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XN3 stack_2 d_bar stack_3 VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XN4 stack_3 gate_bar VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
.ends
