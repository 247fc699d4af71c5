* yolt__inv_1, extracted by Magic
.subckt yolt__inv_1 A VGND VNB VPB VPWR Y
X0 Y__label1xt0 A__label0xt0 VGND__label2xt0 VNB__label4xt0 sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.182 ps=1.86 w=0.65 l=0.15
X1 Y__label1xt1 A__label0xt1 VPWR__label3xt0 VPB__label5xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15
Rw0 VGND__label2xn0 VGND__label2xt0 188.674
Rw1 VGND VGND__label2xn0 4.24144
Rw2 Y Y__label1xt1 423.418
Rw3 Y Y__label1xt0 203.309
Rw4 VPWR VPWR__label3xt0 387.017
Rw5 A__label0xn0 A__label0xt1 458.437
Rw6 A__label0xn0 A__label0xt0 246.357
Rw7 A A__label0xn0 164.8
Rw8 VPB VPB__label5xt0 429.12
Rw9 VNB VNB__label4xt0 2362.5
Cw0 A__label0xn0 VGND__label2xn0 1.0725e-17
Cw1 A__label0xn0 VNB 8.647e-17
Cw2 A__label0xn0 VPB__label5xt0 5.4915e-17
Cw3 A__label0xn0 VPWR__label3xt0 1.1765e-17
Cw4 A__label0xn0 Y__label1xt0 3.0935e-17
Cw5 A__label0xt0 VGND__label2xt0 5.3625e-18
Cw6 A__label0xt0 VNB 4.3235e-17
Cw7 A__label0xt0 VPB__label5xt0 2.74575e-17
Cw8 A__label0xt0 VPWR__label3xt0 5.8825e-18
Cw9 A__label0xt0 Y__label1xt1 1.54675e-17
Cw10 A__label0xt1 VGND__label2xt0 5.3625e-18
Cw11 A__label0xt1 VNB 4.3235e-17
Cw12 A__label0xt1 VPB__label5xt0 2.74575e-17
Cw13 A__label0xt1 VPWR__label3xt0 5.8825e-18
Cw14 A__label0xt1 Y__label1xt1 1.54675e-17
Cw15 VGND__label2xn0 VNB 1.40555e-16
Cw16 VGND__label2xn0 VPB__label5xt0 8.24e-18
Cw17 VGND__label2xn0 VPWR__label3xt0 1.2235e-17
Cw18 VGND__label2xn0 Y__label1xt0 3.941e-17
Cw19 VGND__label2xt0 VNB 1.40555e-16
Cw20 VGND__label2xt0 VPB__label5xt0 8.24e-18
Cw21 VGND__label2xt0 VPWR__label3xt0 1.2235e-17
Cw22 VGND__label2xt0 Y__label1xt1 3.941e-17
Cw23 VNB VPB__label5xt0 5.2906e-16
Cw24 VNB VPWR__label3xt0 2.0995e-16
Cw25 VNB Y__label1xt0 7.8095e-17
Cw26 VNB Y__label1xt1 7.8095e-17
Cw27 VPB__label5xt0 VPWR__label3xt0 8.858e-17
Cw28 VPB__label5xt0 Y__label1xt0 2.361e-17
Cw29 VPB__label5xt0 Y__label1xt1 2.361e-17
Cw30 VPWR__label3xt0 Y__label1xt0 3.9855e-17
Cw31 VPWR__label3xt0 Y__label1xt1 3.9855e-17
.ends yolt__inv_1
