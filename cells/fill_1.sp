* yolt__fill_1: filler, one site
* class: fill
.subckt yolt__fill_1 VGND VNB VPB VPWR
.ends
