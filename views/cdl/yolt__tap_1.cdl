* Written by yolt cdl from yolt__tap_1.spice
.SUBCKT yolt__tap_1 VGND VPWR
*.PININFO VGND:B VPWR:B
.ENDS
