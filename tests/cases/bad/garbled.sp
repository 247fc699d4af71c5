* a device line cut short
.subckt yolt__garbled A VGND VNB VPB VPWR Y
XMN Y A VGND
.ends
