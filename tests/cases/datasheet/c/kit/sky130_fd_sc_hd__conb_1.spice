* sky130_fd_sc_hd__conb_1, extracted by Magic
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
X0 VPWR HI sky130_fd_pr__res_generic_po w=0.48 l=0.045
X1 LO VGND sky130_fd_pr__res_generic_po w=0.48 l=0.045
Cw0 HI LO 6.827e-17
Cw1 HI VGND 2.0959e-16
Cw2 HI VNB 2.2255e-16
Cw3 HI VPB 4.73e-18
Cw4 HI VPWR 7.264e-17
Cw5 LO VGND 6.047e-17
Cw6 LO VNB 1.3927e-16
Cw7 LO VPB 1.3388e-16
Cw8 LO VPWR 2.4242e-16
Cw9 VGND VNB 3.7519e-16
Cw10 VGND VPB 6.33e-18
Cw11 VGND VPWR 3.183e-17
Cw12 VNB VPB 3.3898e-16
Cw13 VNB VPWR 2.624e-16
Cw14 VPB VPWR 1.6537e-16
.ends sky130_fd_sc_hd__conb_1
