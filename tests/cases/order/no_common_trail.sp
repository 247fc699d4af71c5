* no_common_trail: Y = !(((A | B) & D) | (CLK & (GATE | A))), A on two devices in each network
* minimum: 1 break. In the n network Y, m1, m2 and VGND each join three devices, so no single trail covers it
* and at least one column must break; the p network, where every node joins an even number, takes one trail
* on each side of that break.
* function: Y = !(((A | B) & D) | (CLK & (GATE | A)))
.subckt yolt__order_no_trail A B CLK D GATE VGND VNB VPB VPWR Y
XN1 Y A m1 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN2 Y B m1 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN3 m1 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN4 Y CLK m2 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN5 m2 GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN6 m2 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XP1 k1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XP2 w B k1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XP3 w D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XP4 Y CLK w VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XP5 k2 GATE w VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XP6 Y A k2 VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ends
