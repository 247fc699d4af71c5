* yolt__buf_2: buffer, an inverter driving an inverter of two fingers, sized as sky130_fd_sc_hd__buf_2
* function: X = A
* probe: mid
.subckt yolt__buf_2 A VGND VNB VPB VPWR X
XMP0 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN0 mid A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMP2 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMN1 X mid VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMN2 X mid VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
