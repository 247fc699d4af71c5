* Written by yolt cdl from yolt__fill_2.spice
.SUBCKT yolt__fill_2 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS
