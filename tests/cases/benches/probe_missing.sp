* probe_missing: probes a net that the buffer does not have
.include "tests/cases/sch/test_buf.sp"
VDD vdd 0 1.8
VSS vss 0 0
VIN a 0 PULSE(0 1.8 1n 50p 50p 2n 4n)
Xdut a vss vss vdd vdd x yolt__test_buf
.tran 10p 8n
.control
run
meas tran stored_rise when v(xdut.stored)=0.9 rise=1
.endc
.end
