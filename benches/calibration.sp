* calibration: switching threshold of the reference inverter, with yolt__inv_1 on the same sweep
.include $ROOT/build/xschem/calibration_inverter.spice

VDD vdd 0 {vdd}
VSS vss 0 0
VIN in 0 0

Xref in out vdd vss calibration_inverter
CREF out 0 10f
Xinv in vss vss vdd vdd y yolt__inv_1
CINV y 0 10f

.dc VIN 0 {vdd} 0.002
.meas dc vsp_v when v(out)=v(in)
.meas dc inv_1_vsp_v when v(y)=v(in)
.end
