v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 220 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -20 0 0 0 {name=p2 lab=D}
C {opin.sym} 980 30 0 0 {name=p3 lab=Q}
C {iopin.sym} 20 230 0 0 {name=p4 lab=VGND}
C {iopin.sym} 20 200 0 0 {name=p5 lab=VNB}
C {iopin.sym} 20 0 0 0 {name=p6 lab=VPB}
C {iopin.sym} 20 -30 0 0 {name=p7 lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=P1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 0 0 0 {name=P2 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=N1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 0 0 0 {name=P3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=N2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=N3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 0 0 0 {name=P4 L=0.2 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=N4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=N6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=N5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 0 0 0 {name=PO L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=NO L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=input_up}
C {lab_pin.sym} 260 30 0 1 {name=l2 sig_type=std_logic lab=sampled}
C {lab_pin.sym} 260 -30 0 1 {name=l3 sig_type=std_logic lab=input_up}
C {lab_pin.sym} 260 0 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=sampled}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=D}
C {lab_pin.sym} 500 30 0 1 {name=l7 sig_type=std_logic lab=precharged}
C {lab_pin.sym} 460 0 0 0 {name=l8 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 500 -30 0 1 {name=l9 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 260 170 0 1 {name=l11 sig_type=std_logic lab=precharged}
C {lab_pin.sym} 220 200 0 0 {name=l12 sig_type=std_logic lab=sampled}
C {lab_pin.sym} 260 230 0 1 {name=l13 sig_type=std_logic lab=evaluate_down}
C {lab_pin.sym} 260 200 0 1 {name=l14 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 500 170 0 1 {name=l15 sig_type=std_logic lab=evaluate_down}
C {lab_pin.sym} 460 200 0 0 {name=l16 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 500 230 0 1 {name=l17 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 500 200 0 1 {name=l18 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 740 30 0 1 {name=l19 sig_type=std_logic lab=output_bar}
C {lab_pin.sym} 700 0 0 0 {name=l20 sig_type=std_logic lab=precharged}
C {lab_pin.sym} 740 -30 0 1 {name=l21 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 740 0 0 1 {name=l22 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 740 170 0 1 {name=l23 sig_type=std_logic lab=output_bar}
C {lab_pin.sym} 700 200 0 0 {name=l24 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 740 230 0 1 {name=l25 sig_type=std_logic lab=output_clocked}
C {lab_pin.sym} 740 200 0 1 {name=l26 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 980 170 0 1 {name=l27 sig_type=std_logic lab=output_clocked}
C {lab_pin.sym} 940 200 0 0 {name=l28 sig_type=std_logic lab=D}
C {lab_pin.sym} 980 230 0 1 {name=l29 sig_type=std_logic lab=output_down}
C {lab_pin.sym} 980 200 0 1 {name=l30 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1220 170 0 1 {name=l31 sig_type=std_logic lab=output_down}
C {lab_pin.sym} 1180 200 0 0 {name=l32 sig_type=std_logic lab=precharged}
C {lab_pin.sym} 1220 230 0 1 {name=l33 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1220 200 0 1 {name=l34 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 940 0 0 0 {name=l35 sig_type=std_logic lab=output_bar}
C {lab_pin.sym} 980 -30 0 1 {name=l36 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 980 0 0 1 {name=l37 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1460 170 0 1 {name=l38 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1420 200 0 0 {name=l39 sig_type=std_logic lab=output_bar}
C {lab_pin.sym} 1460 230 0 1 {name=l40 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1460 200 0 1 {name=l41 sig_type=std_logic lab=VNB}
