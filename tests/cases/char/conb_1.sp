* yolt__conb_1: constant outputs, HI pulled up by a pfet whose gate is LO and LO pulled down by an nfet whose gate
* is HI; a diode-connected device on each output breaks the state with HI low and LO high at power-up
* function: HI = 1
* function: LO = 0
.subckt yolt__conb_1 HI LO VGND VNB VPB VPWR
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPD HI HI VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMND LO LO VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
