* buffer_as_written: two inverters, the first written with its drain first
* minimum: 0 breaks. The first stage turned (mid on the left, the rails on the right) shares VPWR and VGND with the
* second stage, whose fingers share X.
* function: X = A
.subckt yolt__order_buffer A VGND VNB VPB VPWR X
XP0 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XN0 mid A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP1 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15
XN1 X mid VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
.ends
