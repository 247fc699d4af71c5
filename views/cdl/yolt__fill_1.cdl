* Written by yolt cdl from yolt__fill_1.spice
.SUBCKT yolt__fill_1 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS
