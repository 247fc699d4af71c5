* yolt__tap_1: well and substrate taps to the rails
* class: tap
.subckt yolt__tap_1 VGND VPWR
.ends
