* yolt__stress_both_ends: the net ring closes a loop of three series devices in each row, so that it has
* contacts at both ends of both rows, and drives the output inverter
* probe: ring
.subckt yolt__stress_both_ends A B D VGND VNB VPB VPWR Y
XP1 ring A p_first VPB sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15
XP2 p_first B p_second VPB sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15
XP3 p_second D ring VPB sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15
XN1 ring A n_first VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN2 n_first B n_second VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN3 n_second D ring VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPO Y ring VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15
XNO Y ring VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
