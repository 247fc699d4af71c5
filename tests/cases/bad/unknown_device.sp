* a model that is not one of the two Yolt devices
.subckt yolt__unknown A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMN Y A VGND VNB nokit_nfet W=0.65 L=0.15
.ends
