* sky130_fd_sc_hd__inv_1, extracted by Magic
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y__label0xt0 A__label2xt0 VGND__label5xt0 VNB__label3xt0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y__label0xt1 A__label2xt1 VPWR__label6xt0 VPB__label4xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Rw0 VGND VGND__label5xt0 166.928
Rw1 Y Y__label0xt1 233.815
Rw2 Y Y__label0xt0 175.782
Rw3 VPWR VPWR__label6xt0 264.882
Rw4 A__label2xn0 A__label2xt1 230.576
Rw5 A__label2xn0 A__label2xt0 158.275
Rw6 A A__label2xn0 154.133
Rw7 VPB VPB__label4xt0 350.853
Rw8 VNB VNB__label3xt0 1612.5
Cw0 A__label2xn0 VGND__label5xt0 2.384e-17
Cw1 A__label2xn0 VNB 6.6505e-17
Cw2 A__label2xn0 VPB__label4xt0 2.253e-17
Cw3 A__label2xn0 VPWR__label6xt0 2.2855e-17
Cw4 A__label2xn0 Y__label0xt0 2.38e-17
Cw5 A__label2xt0 VGND__label5xt0 1.192e-17
Cw6 A__label2xt0 VNB 3.32525e-17
Cw7 A__label2xt0 VPB__label4xt0 1.1265e-17
Cw8 A__label2xt0 VPWR__label6xt0 1.14275e-17
Cw9 A__label2xt0 Y__label0xt1 1.19e-17
Cw10 A__label2xt1 VGND__label5xt0 1.192e-17
Cw11 A__label2xt1 VNB 3.32525e-17
Cw12 A__label2xt1 VPB__label4xt0 1.1265e-17
Cw13 A__label2xt1 VPWR__label6xt0 1.14275e-17
Cw14 A__label2xt1 Y__label0xt1 1.19e-17
Cw15 VGND__label5xt0 VNB 2.4421e-16
Cw16 VGND__label5xt0 VPB__label4xt0 1.319e-17
Cw17 VGND__label5xt0 VPWR__label6xt0 3.401e-17
Cw18 VGND__label5xt0 Y__label0xt0 4.993e-17
Cw19 VGND__label5xt0 Y__label0xt1 4.993e-17
Cw20 VNB VPB__label4xt0 3.3898e-16
Cw21 VNB VPWR__label6xt0 2.0582e-16
Cw22 VNB Y__label0xt0 4.805e-17
Cw23 VNB Y__label0xt1 4.805e-17
Cw24 VPB__label4xt0 VPWR__label6xt0 6.649e-17
Cw25 VPB__label4xt0 Y__label0xt0 8.87e-18
Cw26 VPB__label4xt0 Y__label0xt1 8.87e-18
Cw27 VPWR__label6xt0 Y__label0xt0 6.3795e-17
Cw28 VPWR__label6xt0 Y__label0xt1 6.3795e-17
.ends sky130_fd_sc_hd__inv_1
