* nor2: the pull-ups in series through pull_up, the pull-downs in parallel between Y and VGND
* minimum: 0 breaks. Order A B: the p trail VPWR-A-pull_up-B-Y and the n trail VGND-A-Y-B-VGND.
* function: Y = !(A | B)
.subckt yolt__order_nor2 A B VGND VNB VPB VPWR Y
XPA pull_up A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XPB Y B pull_up VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
