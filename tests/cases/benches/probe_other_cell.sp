* probe_other_cell: instantiates a Yolt cell that is not in the build
VDD vdd 0 1.8
Xdut a 0 0 vdd vdd x yolt__nokit_buf
.tran 10p 8n
.end
