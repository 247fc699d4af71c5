* nand3: three pull-ups in parallel, three pull-downs in series
* minimum: 0 breaks. Order A B D: the n trail Y-A-upper-B-lower-D-VGND and the p trail VPWR-A-Y-B-VPWR-D-Y.
* function: Y = !(A & B & D)
.subckt yolt__order_nand3 A B D VGND VNB VPB VPWR Y
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XPD Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XNA Y A upper VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XNB upper B lower VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XND lower D VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
