* aoi21: Y = !((A & B) | D), the pull-downs A-B in series beside D, the pull-ups A and B in parallel above D
* minimum: 0 breaks. Order A B D: the n trail Y-A-stack-B-VGND-D-Y and the p trail middle-A-VPWR-B-middle-D-Y.
* function: Y = !((A & B) | D)
.subckt yolt__order_aoi21 A B D VGND VNB VPB VPWR Y
XPA middle A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XPB middle B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XPD Y D middle VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XNA Y A stack VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XNB stack B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XND Y D VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
