* yolt__stress_clocked_inverter: Q = !D while CLK is high, the complementary clock made by an inner inverter; the
* clock devices of the stack share a split column
* probe: clock_bar pull_up pull_down
.subckt yolt__stress_clocked_inverter CLK D Q VGND VNB VPB VPWR
XPI clock_bar CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNI clock_bar CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPD pull_up D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XPC Q clock_bar pull_up VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XNC Q CLK pull_down VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XND pull_down D VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
