* yolt__stress_pulse: P pulses high after each rising CLK, for the delay of three inverters, through a NAND of
* CLK and its delayed complement and an output inverter
* probe: delay_1 delay_2 late_bar pulse_bar
.subckt yolt__stress_pulse CLK P VGND VNB VPB VPWR
XP1 delay_1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN1 delay_1 CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP2 delay_2 delay_1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN2 delay_2 delay_1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP3 late_bar delay_2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN3 late_bar delay_2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPA pulse_bar CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPB pulse_bar late_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNA pulse_bar CLK nand_down VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XNB nand_down late_bar VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XPO P pulse_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XNO P pulse_bar VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
