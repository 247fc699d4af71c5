* yolt__stress_xnor2: Y = !(A ^ B) as an OAI21 of A, B and NAND(A, B)
* function: Y = !(A ^ B)
* probe: nand
.subckt yolt__stress_xnor2 A B VGND VNB VPB VPWR Y
XPNA nand A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPNB nand B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNNA nand A nand_down VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNNB nand_down B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPA either_up A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XPB Y B either_up VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XPC Y nand VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.5 L=0.15
XNA either_down A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XNB either_down B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XNC Y nand either_down VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
