* probe_mid: two-stage buffer with its inner net probed
.include "tests/cases/sch/test_buf.sp"
VDD vdd 0 1.8
VSS vss 0 0
VIN a 0 PULSE(0 1.8 1n 50p 50p 2n 4n)
Xdut a vss vss vdd vdd x yolt__test_buf
CL x 0 5f
.tran 10p 8n
.control
run
meas tran mid_fall when v(Xdut.mid)=0.9 fall=1
print v(xdut.A) v(x)
.endc
.end
