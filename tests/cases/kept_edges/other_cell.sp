* a netlist without yolt__tspcff_1: the kept-edge bench must refuse it by name
.subckt yolt__inv_1 A Y VGND VNB VPB VPWR
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
