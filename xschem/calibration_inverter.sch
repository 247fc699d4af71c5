v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -40 0 0 {name=p1 lab=IN}
C {opin.sym} 100 -40 0 0 {name=p2 lab=OUT}
C {iopin.sym} 100 -80 0 0 {name=p3 lab=VDD}
C {iopin.sym} 100 -120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 130 0 1 {name=l3 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 270 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 300 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 330 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l8 sig_type=std_logic lab=VSS}
