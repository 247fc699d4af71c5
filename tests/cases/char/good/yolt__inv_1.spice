* yolt__inv_1, extracted netlist of a plain inverter, written by hand
.subckt yolt__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.182 ps=1.86 w=0.65 l=0.15
Cw0 A VGND 1.226e-17
.ends yolt__inv_1
