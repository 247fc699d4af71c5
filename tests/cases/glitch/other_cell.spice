* other_cell: a netlist without yolt__tspcff_1
.subckt yolt__inv_1 A VGND VNB VPB VPWR Y
.ends
