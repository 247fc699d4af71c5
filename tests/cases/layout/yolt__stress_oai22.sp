* yolt__stress_oai22: Y = !((A | B) & (D | CLK)), whose output reaches its pin through met1
* function: Y = !((A | B) & (D | CLK))
.subckt yolt__stress_oai22 A B CLK D VGND VNB VPB VPWR Y
XPA left A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XPB Y B left VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XPD right D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XPC Y CLK right VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XNA Y A middle VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XNB Y B middle VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XND middle D VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XNC middle CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
