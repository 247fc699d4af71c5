* yolt__conb_1, extracted by Magic
.subckt yolt__conb_1 HI LO VGND VNB VPB VPWR
X0 HI__label0xt0 LO__label1xt3 VPWR__label3xt0 VPB__label5xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.1176 pd=1.4 as=0.0651 ps=0.73 w=0.42 l=0.15
X1 LO__label1xt2 LO__label1xt1 VGND__label2xt0 VNB__label4xt0 sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.0651 ps=0.73 w=0.42 l=0.15
X2 VPWR__label3xt1 HI__label0xt1 HI__label0xt2 VPB__label5xt1 sky130_fd_pr__pfet_01v8_hvt ad=0.0651 pd=0.73 as=0.1176 ps=1.4 w=0.42 l=0.15
X3 VGND__label2xt1 HI__label0xt3 LO__label1xt0 VNB__label4xt1 sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.1176 ps=1.4 w=0.42 l=0.15
Rw0 VGND VGND__label2xn0 267.928
Rw1 VGND__label2xn0 VGND__label2xt0 44.2862
Rw2 VGND__label2xn0 VGND__label2xt1 44.2862
Rw3 VPWR VPWR__label3xn0 667.931
Rw4 VPWR__label3xn0 VPWR__label3xt0 72.7029
Rw5 VPWR__label3xn0 VPWR__label3xt1 72.7029
Rw6 LO__label1xn0 LO__label1xt1 392.562
Rw7 LO__label1xn0 LO__label1xt3 174.056
Rw8 LO__label1xn1 LO__label1xt0 251.901
Rw9 LO__label1xn1 LO__label1xt2 251.474
Rw10 LO LO__label1xn0 164.8
Rw11 LO LO__label1xn1 10.4611
Rw12 HI HI__label0xt0 814.692
Rw13 HI HI__label0xt2 758.221
Rw14 HI HI__label0xn0 158.4
Rw15 HI__label0xn0 HI__label0xt1 392.562
Rw16 HI__label0xn0 HI__label0xt3 174.056
Rw17 VPB VPB__label5xt1 206.688
Rw18 VPB__label5xt0 VPB__label5xt1 174.452
Rw19 VNB VNB__label4xt1 1196.01
Rw20 VNB__label4xt0 VNB__label4xt1 1009.48
Cw0 HI__label0xn0 LO__label1xn0 6.666e-17
Cw1 HI__label0xn0 VGND__label2xn0 7.175e-18
Cw2 HI__label0xn0 VNB 5.90675e-17
Cw3 HI__label0xn0 VPB__label5xt0 4.48975e-17
Cw4 HI__label0xn0 VPWR__label3xn0 2.803e-17
Cw5 HI__label0xt0 LO__label1xn1 6.666e-17
Cw6 HI__label0xt0 VGND__label2xn0 7.175e-18
Cw7 HI__label0xt0 VNB 5.90675e-17
Cw8 HI__label0xt0 VPB__label5xt0 4.48975e-17
Cw9 HI__label0xt0 VPWR__label3xn0 2.803e-17
Cw10 HI__label0xt1 LO__label1xn1 6.666e-17
Cw11 HI__label0xt1 VGND__label2xn0 7.175e-18
Cw12 HI__label0xt1 VNB 5.90675e-17
Cw13 HI__label0xt1 VPB__label5xt0 4.48975e-17
Cw14 HI__label0xt1 VPWR__label3xt0 2.803e-17
Cw15 HI__label0xt2 LO__label1xt2 6.666e-17
Cw16 HI__label0xt2 VGND__label2xt1 7.175e-18
Cw17 HI__label0xt2 VNB 5.90675e-17
Cw18 HI__label0xt2 VPB__label5xt1 4.48975e-17
Cw19 HI__label0xt2 VPWR__label3xt1 2.803e-17
Cw20 LO__label1xn0 VGND__label2xn0 4.61025e-17
Cw21 LO__label1xn0 VNB 6.478e-17
Cw22 LO__label1xn0 VPB__label5xt0 3.21675e-17
Cw23 LO__label1xn0 VPWR__label3xn0 8.7825e-18
Cw24 LO__label1xn1 VGND__label2xn0 9.2205e-17
Cw25 LO__label1xn1 VNB 1.2956e-16
Cw26 LO__label1xn1 VPB__label5xt0 6.4335e-17
Cw27 LO__label1xn1 VPWR__label3xn0 8.7825e-18
Cw28 LO__label1xn1 VPWR__label3xt0 8.7825e-18
Cw29 LO__label1xt2 VGND__label2xt1 4.61025e-17
Cw30 LO__label1xt2 VNB 6.478e-17
Cw31 LO__label1xt2 VPB__label5xt1 3.21675e-17
Cw32 LO__label1xt2 VPWR__label3xt1 8.7825e-18
Cw33 VGND__label2xn0 VNB 2.5074e-16
Cw34 VGND__label2xn0 VPB__label5xt0 7.6275e-18
Cw35 VGND__label2xn0 VPWR__label3xn0 5.42e-18
Cw36 VGND__label2xn0 VPWR__label3xt0 2.71e-18
Cw37 VGND__label2xt1 VNB 8.358e-17
Cw38 VGND__label2xt1 VPB__label5xt1 2.5425e-18
Cw39 VGND__label2xt1 VPWR__label3xt1 2.71e-18
Cw40 VNB VPB__label5xt0 5.00498e-16
Cw41 VNB VPB__label5xt1 1.66833e-16
Cw42 VNB VPWR__label3xn0 1.175e-16
Cw43 VNB VPWR__label3xt0 5.875e-17
Cw44 VNB VPWR__label3xt1 5.875e-17
Cw45 VPB__label5xt0 VPWR__label3xn0 6.04e-17
Cw46 VPB__label5xt0 VPWR__label3xt0 3.02e-17
Cw47 VPB__label5xt1 VPWR__label3xt1 3.02e-17
.ends yolt__conb_1
