v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -20 0 0 0 {name=p1 lab=A}
C {ipin.sym} 220 0 0 0 {name=p2 lab=B}
C {iopin.sym} 20 230 0 0 {name=p3 lab=VGND}
C {iopin.sym} 20 200 0 0 {name=p4 lab=VNB}
C {iopin.sym} 20 0 0 0 {name=p5 lab=VPB}
C {iopin.sym} 20 -30 0 0 {name=p6 lab=VPWR}
C {opin.sym} 260 30 0 0 {name=p7 lab=Y}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPA L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 0 0 0 {name=MPB L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNA L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=MNB L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=pull_up}
C {lab_pin.sym} 260 -30 0 1 {name=l2 sig_type=std_logic lab=pull_up}
C {lab_pin.sym} 260 0 0 1 {name=l3 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 170 0 1 {name=l4 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 260 170 0 1 {name=l6 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 200 0 0 {name=l7 sig_type=std_logic lab=B}
C {lab_pin.sym} 260 230 0 1 {name=l8 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 260 200 0 1 {name=l9 sig_type=std_logic lab=VNB}
