* fingers: drain current of the kit's pfet and nfet at nf=1 and nf=2, to show whether W is the total over all fingers
.lib "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice" tt

* pfet_01v8_hvt at Vgs = Vds = -1.8 V
VP1 dp1 0 0
VP2 dp2 0 0
VP3 dp3 0 0
XP1 dp1 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1
XP2 dp2 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=2
XP3 dp3 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2

* nfet_01v8 at Vgs = Vds = 1.8 V
VN1 vdd dn1 0
VN2 vdd dn2 0
VN3 vdd dn3 0
XN1 dn1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XN2 dn2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2
XN3 dn3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2

VDD vdd 0 1.8
.op
.control
run
print i(VP1) i(VP2) i(VP3) i(VN1) i(VN2) i(VN3)
.endc
.end
