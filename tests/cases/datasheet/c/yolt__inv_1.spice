* yolt__inv_1, extracted by Magic
.subckt yolt__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.182 ps=1.86 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15
Cw0 A VGND 2.145e-17
Cw1 A VNB 1.7294e-16
Cw2 A VPB 1.0983e-16
Cw3 A VPWR 2.353e-17
Cw4 A Y 6.187e-17
Cw5 VGND VNB 2.8111e-16
Cw6 VGND VPB 1.648e-17
Cw7 VGND VPWR 2.447e-17
Cw8 VGND Y 7.882e-17
Cw9 VNB VPB 5.2906e-16
Cw10 VNB VPWR 2.0995e-16
Cw11 VNB Y 1.5619e-16
Cw12 VPB VPWR 8.858e-17
Cw13 VPB Y 4.722e-17
Cw14 VPWR Y 7.971e-17
.ends yolt__inv_1
