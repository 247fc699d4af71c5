* yolt__stress_storage_node: Q follows D while GATE is high and holds while GATE is low; the storage node joins
* a clocked input inverter on D and a clocked feedback inverter on store_bar, each with its clock devices in a
* split column beside the data gate
* probe: gate_bar store store_bar in_up in_down keep_up keep_down
.subckt yolt__stress_storage_node D GATE Q VGND VNB VPB VPWR
XPI gate_bar GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNI gate_bar GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPD in_up D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPG store gate_bar in_up VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNG store GATE in_down VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XND in_down D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPK keep_up store_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPC store GATE keep_up VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNC store gate_bar keep_down VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNK keep_down store_bar VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPF store_bar store VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNF store_bar store VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPO Q store_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNO Q store_bar VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
