* sky130_fd_sc_hd__conb_1, extracted by Magic
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
X0 VPWR__label5xt0 HI__label1xt0 sky130_fd_pr__res_generic_po w=0.48 l=0.045
X1 LO__label0xt0 VGND__label4xt0 sky130_fd_pr__res_generic_po w=0.48 l=0.045
Rw0 VGND VGND__label4xt0 156.263
Rw1 LO LO__label0xt0 176.101
Rw2 HI HI__label1xt0 146.571
Rw3 VPWR VPWR__label5xt0 188.486
Cw0 HI__label1xt0 LO__label0xt0 6.827e-17
Cw1 HI__label1xt0 VGND__label4xt0 2.0959e-16
Cw2 HI__label1xt0 VNB 2.2255e-16
Cw3 HI__label1xt0 VPB 4.73e-18
Cw4 HI__label1xt0 VPWR__label5xt0 7.264e-17
Cw5 LO__label0xt0 VGND__label4xt0 6.047e-17
Cw6 LO__label0xt0 VNB 1.3927e-16
Cw7 LO__label0xt0 VPB 1.3388e-16
Cw8 LO__label0xt0 VPWR__label5xt0 2.4242e-16
Cw9 VGND__label4xt0 VNB 3.7519e-16
Cw10 VGND__label4xt0 VPB 6.33e-18
Cw11 VGND__label4xt0 VPWR__label5xt0 3.183e-17
Cw12 VNB VPB 3.3898e-16
Cw13 VNB VPWR__label5xt0 2.624e-16
Cw14 VPB VPWR__label5xt0 1.6537e-16
.ends sky130_fd_sc_hd__conb_1
