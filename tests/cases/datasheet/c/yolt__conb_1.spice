* yolt__conb_1, extracted by Magic
.subckt yolt__conb_1 HI LO VGND VNB VPB VPWR
X0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1176 pd=1.4 as=0.0651 ps=0.73 w=0.42 l=0.15
X1 LO LO VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.0651 ps=0.73 w=0.42 l=0.15
X2 VPWR HI HI VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0651 pd=0.73 as=0.1176 ps=1.4 w=0.42 l=0.15
X3 VGND HI LO VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.1176 ps=1.4 w=0.42 l=0.15
Cw0 HI LO 2.6664e-16
Cw1 HI VGND 2.87e-17
Cw2 HI VNB 2.3627e-16
Cw3 HI VPB 1.7959e-16
Cw4 HI VPWR 1.1212e-16
Cw5 LO VGND 1.8441e-16
Cw6 LO VNB 2.5912e-16
Cw7 LO VPB 1.2867e-16
Cw8 LO VPWR 3.513e-17
Cw9 VGND VNB 3.3432e-16
Cw10 VGND VPB 1.017e-17
Cw11 VGND VPWR 1.084e-17
Cw12 VNB VPB 6.6733e-16
Cw13 VNB VPWR 2.35e-16
Cw14 VPB VPWR 1.208e-16
.ends yolt__conb_1
