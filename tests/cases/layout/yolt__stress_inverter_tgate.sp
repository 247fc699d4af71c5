* yolt__stress_inverter_tgate: Q follows !A while CLK is high; the transmission gate's split column shares its
* input contact with the inverter on A, at the least pitch that its two gate pads allow
* probe: clock_bar mid
.subckt yolt__stress_inverter_tgate A CLK Q VGND VNB VPB VPWR
XPI clock_bar CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNI clock_bar CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPA mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNA mid A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPT Q clock_bar mid VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNT Q CLK mid VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
