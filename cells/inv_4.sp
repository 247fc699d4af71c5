* yolt__inv_4: inverter of drive 4, the device totals of sky130_fd_sc_hd__inv_4 folded by the generator
* function: Y = !A
.subckt yolt__inv_4 A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=4.0 L=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=2.6 L=0.15
.ends
