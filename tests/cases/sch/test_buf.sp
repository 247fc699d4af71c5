* probe: mid
.subckt yolt__test_buf A VGND VNB VPB VPWR X
XMP0 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN0 mid A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15
XMN1 X mid VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
.ends
