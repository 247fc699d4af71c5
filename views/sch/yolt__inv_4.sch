v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -20 0 0 0 {name=p1 lab=A}
C {iopin.sym} 20 230 0 0 {name=p2 lab=VGND}
C {iopin.sym} 20 200 0 0 {name=p3 lab=VNB}
C {iopin.sym} 20 0 0 0 {name=p4 lab=VPB}
C {iopin.sym} 20 -30 0 0 {name=p5 lab=VPWR}
C {opin.sym} 20 30 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MP L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN L=0.15 W=2.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=A}
