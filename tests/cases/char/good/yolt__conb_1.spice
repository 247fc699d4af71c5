* yolt__conb_1, extracted by Magic
.subckt yolt__conb_1 HI LO VGND VNB VPB VPWR
X0 VPWR__label3xt0 HI__label0xt0 HI__label0xt1 VPB__label5xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.1176 pd=1.4 as=0.0651 ps=0.73 w=0.42 l=0.15
X1 VGND__label2xt0 HI__label0xt3 LO__label1xt0 VNB__label4xt0 sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.0651 ps=0.73 w=0.42 l=0.15
X2 HI__label0xt2 LO__label1xt3 VPWR__label3xt1 VPB__label5xt1 sky130_fd_pr__pfet_01v8_hvt ad=0.0651 pd=0.73 as=0.1176 ps=1.4 w=0.42 l=0.15
X3 LO__label1xt2 LO__label1xt1 VGND__label2xt1 VNB__label4xt1 sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.1176 ps=1.4 w=0.42 l=0.15
Rw0 VGND__label2xn0 VGND__label2xt1 312.197
Rw1 VGND__label2xn0 VGND__label2xt0 312.197
Rw2 VGND VGND__label2xn0 0.445703
Rw3 VPWR__label3xn1 VPWR__label3xt1 736.782
Rw4 VPWR__label3xn0 VPWR__label3xt0 736.782
Rw5 VPWR__label3xn0 VPWR__label3xn1 40.6739
Rw6 VPWR VPWR__label3xn0 4.72134
Rw7 VPWR VPWR__label3xn1 4.72134
Rw8 HI__label0xn2 HI__label0xt1 1354.14
Rw9 HI__label0xn2 HI__label0xt2 1354.14
Rw10 HI__label0xn1 HI__label0xt3 392.562
Rw11 HI__label0xn1 HI__label0xt0 174.056
Rw12 HI__label0xn1 HI__label0xn2 152
Rw13 HI__label0xt1 HI__label0xt2 153.655
Rw14 HI HI__label0xn2 12.8005
Rw15 LO__label1xn1 LO__label1xt3 392.562
Rw16 LO__label1xn1 LO__label1xt1 174.056
Rw17 LO__label1xn1 LO__label1xn2 152
Rw18 LO__label1xn0 LO__label1xn2 240.719
Rw19 LO__label1xn0 LO__label1xt0 44.2862
Rw20 LO__label1xn0 LO__label1xt2 44.2862
Rw21 LO LO__label1xn2 12.8005
Rw22 VPB VPB__label5xt1 206.688
Rw23 VPB__label5xt0 VPB__label5xt1 174.452
Rw24 VNB VNB__label4xt1 1196.01
Rw25 VNB__label4xt0 VNB__label4xt1 1009.48
Cw0 HI__label0xn1 LO__label1xn0 3.17025e-17
Cw1 HI__label0xn1 LO__label1xn1 3.17025e-17
Cw2 HI__label0xn1 VGND__label2xn0 7.54e-18
Cw3 HI__label0xn1 VNB 6.328e-17
Cw4 HI__label0xn1 VPB__label5xt0 6.664e-17
Cw5 HI__label0xn1 VPWR__label3xn0 2.2395e-17
Cw6 HI__label0xn1 VPWR__label3xn1 2.2395e-17
Cw7 HI__label0xn2 LO__label1xn2 3.17025e-17
Cw8 HI__label0xn2 VGND__label2xn0 3.77e-18
Cw9 HI__label0xn2 VNB 3.164e-17
Cw10 HI__label0xn2 VPB__label5xt0 3.332e-17
Cw11 HI__label0xn2 VPWR__label3xn1 2.2395e-17
Cw12 HI__label0xt3 LO__label1xt3 3.17025e-17
Cw13 HI__label0xt3 VGND__label2xt1 3.77e-18
Cw14 HI__label0xt3 VNB 3.164e-17
Cw15 HI__label0xt3 VPB__label5xt1 3.332e-17
Cw16 HI__label0xt3 VPWR__label3xt1 2.2395e-17
Cw17 LO__label1xn0 VGND__label2xn0 2.2395e-17
Cw18 LO__label1xn0 VNB 3.7975e-17
Cw19 LO__label1xn0 VPB__label5xt0 2.63475e-17
Cw20 LO__label1xn0 VPWR__label3xn0 3.77e-18
Cw21 LO__label1xn1 VGND__label2xn0 2.2395e-17
Cw22 LO__label1xn1 VNB 3.7975e-17
Cw23 LO__label1xn1 VPB__label5xt0 2.63475e-17
Cw24 LO__label1xn1 VPWR__label3xn1 3.77e-18
Cw25 LO__label1xn2 VGND__label2xn0 2.2395e-17
Cw26 LO__label1xn2 VNB 3.7975e-17
Cw27 LO__label1xn2 VPB__label5xt0 2.63475e-17
Cw28 LO__label1xn2 VPWR__label3xn1 3.77e-18
Cw29 LO__label1xt3 VGND__label2xt1 2.2395e-17
Cw30 LO__label1xt3 VNB 3.7975e-17
Cw31 LO__label1xt3 VPB__label5xt1 2.63475e-17
Cw32 LO__label1xt3 VPWR__label3xt1 3.77e-18
Cw33 VGND__label2xn0 VNB 2.98665e-16
Cw34 VGND__label2xn0 VPB__label5xt0 1.95e-17
Cw35 VGND__label2xn0 VPWR__label3xn0 8.63e-18
Cw36 VGND__label2xn0 VPWR__label3xn1 1.726e-17
Cw37 VGND__label2xt1 VNB 9.9555e-17
Cw38 VGND__label2xt1 VPB__label5xt1 6.5e-18
Cw39 VGND__label2xt1 VPWR__label3xt1 8.63e-18
Cw40 VNB VPB__label5xt0 5.00498e-16
Cw41 VNB VPB__label5xt1 1.66833e-16
Cw42 VNB VPWR__label3xn0 6.98425e-17
Cw43 VNB VPWR__label3xn1 1.39685e-16
Cw44 VNB VPWR__label3xt1 6.98425e-17
Cw45 VPB__label5xt0 VPWR__label3xn0 3.74375e-17
Cw46 VPB__label5xt0 VPWR__label3xn1 7.4875e-17
Cw47 VPB__label5xt1 VPWR__label3xt1 3.74375e-17
.ends yolt__conb_1
