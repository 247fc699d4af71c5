* probe_nested: the buffer inside two subcircuits of the deck, its inner net probed through all three instances
.include "tests/cases/sch/test_buf.sp"
.subckt wrap in out vdd vss
Xcell in vss vss vdd vdd out yolt__test_buf
.ends wrap
.subckt board in out vdd vss
Xwrap in out vdd vss wrap
.ends board
VDD vdd 0 1.8
VSS vss 0 0
VIN a 0 PULSE(0 1.8 1n 50p 50p 2n 4n)
Xtop a x vdd vss board
CL x 0 5f
.tran 10p 8n
.control
run
meas tran mid_fall when v(Xtop.Xwrap.Xcell.mid)=0.9 fall=1
print v(xtop.xwrap.xcell.X) v(xtop.xwrap.out) v(x)
.endc
.end
