v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 0 0 1 {name=p1 lab=VGND}
C {iopin.sym} -240 40 0 1 {name=p2 lab=VNB}
C {iopin.sym} -240 80 0 1 {name=p3 lab=VPB}
C {iopin.sym} -240 120 0 1 {name=p4 lab=VPWR}
