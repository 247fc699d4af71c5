* yolt__fill_2: filler, two sites
* class: fill
.subckt yolt__fill_2 VGND VNB VPB VPWR
.ends
