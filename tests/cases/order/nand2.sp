* nand2: the pull-ups in parallel between Y and VPWR, the pull-downs in series through pull_down
* minimum: 0 breaks. Order A B: the n trail Y-A-pull_down-B-VGND and the p trail VPWR-A-Y-B-VPWR.
* function: Y = !(A & B)
.subckt yolt__order_nand2 A B VGND VNB VPB VPWR Y
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XNA Y A pull_down VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XNB pull_down B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
