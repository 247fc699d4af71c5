* yolt__stress_master_slave: static master-slave flip-flop on the rising edge of CLK, two latches of
* yolt__stress_latch sharing one clock inverter
* probe: clock_bar master master_bar master_out slave slave_bar
.subckt yolt__stress_master_slave CLK D Q VGND VNB VPB VPWR
XPI clock_bar CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNI clock_bar CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPTM master CLK D VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNTM master clock_bar D VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPFM master_bar master VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNFM master_bar master VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPKM master_up master_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPCM master clock_bar master_up VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNCM master CLK master_down VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNKM master_down master_bar VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPOM master_out master_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNOM master_out master_bar VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPTS slave clock_bar master_out VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNTS slave CLK master_out VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPFS slave_bar slave VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNFS slave_bar slave VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPKS slave_up slave_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPCS slave CLK slave_up VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNCS slave clock_bar slave_down VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNKS slave_down slave_bar VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPO Q slave_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15
XNO Q slave_bar VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
