* yolt__stress_crossing: a five-input NAND and a four-input NOR on the same four inputs, too many columns to share
* a stage, so that all four input nets cross the columns between the two
* function: Y = !(A & B & D & GATE & CLK)
* function: X = !(A | B | D | GATE)
.subckt yolt__stress_crossing A B CLK D GATE VGND VNB VPB VPWR X Y
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPD Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPG Y GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPC Y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNA Y A nand_1 VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XNB nand_1 B nand_2 VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XND nand_2 D nand_3 VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XNG nand_3 GATE nand_4 VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XNC nand_4 CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XQA nor_1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XQB nor_2 B nor_1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XQD nor_3 D nor_2 VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XQG X GATE nor_3 VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMA X A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMB X B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMD X D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMG X GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
