* yolt__stress_transmission_gate: D passes to Q while CLK is high, through an nfet on CLK and a pfet on the inverted
* clock, which share a split column
* probe: clock_bar
.subckt yolt__stress_transmission_gate CLK D Q VGND VNB VPB VPWR
XPI clock_bar CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNI clock_bar CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPT Q clock_bar D VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNT Q CLK D VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
