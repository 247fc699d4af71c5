* yolt__stress_latch: Q follows D while GATE is high and holds while GATE is low; an input transmission gate, a
* clocked feedback inverter, a forward and an output inverter, and one clock inverter
* probe: gate_bar store store_bar
.subckt yolt__stress_latch D GATE Q VGND VNB VPB VPWR
XPI gate_bar GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNI gate_bar GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPT store gate_bar D VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNT store GATE D VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPF store_bar store VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15
XNF store_bar store VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPK keep_up store_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPC store GATE keep_up VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNC store gate_bar keep_down VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNK keep_down store_bar VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPO Q store_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15
XNO Q store_bar VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
