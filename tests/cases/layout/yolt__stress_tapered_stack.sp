* yolt__stress_tapered_stack: nand4 whose series nfets narrow from the output to ground, three unequal shared contacts
* function: Y = !(A & B & D & GATE)
* probe: upper middle lower
.subckt yolt__stress_tapered_stack A B D GATE VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPD Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPG Y GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNA upper A Y VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
XMNB middle B upper VNB sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
XMND lower D middle VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
XMNG VGND GATE lower VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
