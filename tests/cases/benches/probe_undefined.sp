* probe_undefined: probes through instances that the deck does not define
.include "tests/cases/sch/test_buf.sp"
.subckt wrap in out vdd vss
Xcell in vss vss vdd vdd out yolt__test_buf
.ends wrap
VDD vdd 0 1.8
VSS vss 0 0
VIN a 0 PULSE(0 1.8 1n 50p 50p 2n 4n)
Xtop a x vdd vss wrap
Xside a y vdd vss outside_wrap
.tran 10p 8n
.control
run
meas tran other_fall when v(xtop.xother.mid)=0.9 fall=1
meas tran side_fall when v(xside.xcell.mid)=0.9 fall=1
meas tran none_fall when v(xnone.mid)=0.9 fall=1
meas tran deep_fall when v(xtop.xcell.xmn0.mid)=0.9 fall=1
.endc
.end
