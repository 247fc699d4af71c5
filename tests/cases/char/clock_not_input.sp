* yolt__tspcff_1 whose storage line clocks on a pin that is no input of the cell
* storage: ff IQ IQ_N next_state D clocked_on GATE
* function: Q = IQ
.subckt yolt__tspcff_1 CLK D Q VGND VNB VPB VPWR
XN1 Q D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN2 Q CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
