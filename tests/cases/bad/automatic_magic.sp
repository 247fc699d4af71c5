* yolt__auto_buf: buffer whose inner net is named as Magic names an unlabelled node
.subckt yolt__auto_buf A VGND VNB VPB VPWR X
XMP0 mid#0 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN0 mid#0 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 X mid#0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMN1 X mid#0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
