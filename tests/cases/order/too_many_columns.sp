* too_many_columns: nine inverters of one input in one stage are more columns than the ordering step searches
.subckt yolt__order_wide A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=10.0 L=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=10.0 L=0.15
.ends
