* glitch: tspcff_1's Q and dynamic nodes at the clock edges that keep Q, clock slews of 0.01 and 1.5 ns

* Rising clock edges start at 1, 13, 25 and 37 ns and falling ones 6 ns later. D is 0 for the edges at 1 and
* 13 ns and moves to 1 at 24 ns. The kept edges are measured in these windows: rising with Q = 0 (13 to 19 ns),
* falling with Q = 0 (19 to 24 ns), falling with Q = 1 (31 to 36 ns) and rising with Q = 1 (37 to 43 ns).
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VFAST clk_fast 0 PWL(0 0 1n 0 1.016667n {vdd} 7n {vdd} 7.016667n 0 13n 0 13.016667n {vdd} 19n {vdd}
+ 19.016667n 0 25n 0 25.016667n {vdd} 31n {vdd} 31.016667n 0 37n 0 37.016667n {vdd})
VSLOW clk_slow 0 PWL(0 0 1n 0 3.5n {vdd} 7n {vdd} 9.5n 0 13n 0 15.5n {vdd} 19n {vdd} 21.5n 0 25n 0 27.5n {vdd}
+ 31n {vdd} 33.5n 0 37n 0 39.5n {vdd})
VD d 0 PWL(0 0 24n 0 24.05n {vdd})

Xfast clk_fast d q_fast vgnd vgnd vpwr vpwr yolt__tspcff_1
Xslow clk_slow d q_slow vgnd vgnd vpwr vpwr yolt__tspcff_1
* Q carries the least load of the Liberty grid
CFAST q_fast 0 0.5f
CSLOW q_slow 0 0.5f

* A 1.5 ns ramp leaves the precharged and output stages fighting for a nanosecond, and a coarse step misses
* most of that glitch; 5 ps came within 0.5 % of a 1 ps run on the stress sizes, in about 8,700 timepoints.
.tran 5p 43n

* Each figure is the larger move of the two instances from the level held when the window opens
* Q
.meas tran fast_q_rise_q0_held find v(q_fast) at=13n
.meas tran fast_q_rise_q0_top max v(q_fast) from=13n to=19n
.meas tran fast_q_rise_q0_bottom min v(q_fast) from=13n to=19n
.meas tran fast_q_rise_q0_v
+ param='max(fast_q_rise_q0_top-fast_q_rise_q0_held, fast_q_rise_q0_held-fast_q_rise_q0_bottom)'
.meas tran slow_q_rise_q0_held find v(q_slow) at=13n
.meas tran slow_q_rise_q0_top max v(q_slow) from=13n to=19n
.meas tran slow_q_rise_q0_bottom min v(q_slow) from=13n to=19n
.meas tran slow_q_rise_q0_v
+ param='max(slow_q_rise_q0_top-slow_q_rise_q0_held, slow_q_rise_q0_held-slow_q_rise_q0_bottom)'
.meas tran q_rise_q0_v param='max(fast_q_rise_q0_v, slow_q_rise_q0_v)'
.meas tran fast_q_fall_q0_held find v(q_fast) at=19n
.meas tran fast_q_fall_q0_top max v(q_fast) from=19n to=24n
.meas tran fast_q_fall_q0_bottom min v(q_fast) from=19n to=24n
.meas tran fast_q_fall_q0_v
+ param='max(fast_q_fall_q0_top-fast_q_fall_q0_held, fast_q_fall_q0_held-fast_q_fall_q0_bottom)'
.meas tran slow_q_fall_q0_held find v(q_slow) at=19n
.meas tran slow_q_fall_q0_top max v(q_slow) from=19n to=24n
.meas tran slow_q_fall_q0_bottom min v(q_slow) from=19n to=24n
.meas tran slow_q_fall_q0_v
+ param='max(slow_q_fall_q0_top-slow_q_fall_q0_held, slow_q_fall_q0_held-slow_q_fall_q0_bottom)'
.meas tran q_fall_q0_v param='max(fast_q_fall_q0_v, slow_q_fall_q0_v)'
.meas tran fast_q_fall_q1_held find v(q_fast) at=31n
.meas tran fast_q_fall_q1_top max v(q_fast) from=31n to=36n
.meas tran fast_q_fall_q1_bottom min v(q_fast) from=31n to=36n
.meas tran fast_q_fall_q1_v
+ param='max(fast_q_fall_q1_top-fast_q_fall_q1_held, fast_q_fall_q1_held-fast_q_fall_q1_bottom)'
.meas tran slow_q_fall_q1_held find v(q_slow) at=31n
.meas tran slow_q_fall_q1_top max v(q_slow) from=31n to=36n
.meas tran slow_q_fall_q1_bottom min v(q_slow) from=31n to=36n
.meas tran slow_q_fall_q1_v
+ param='max(slow_q_fall_q1_top-slow_q_fall_q1_held, slow_q_fall_q1_held-slow_q_fall_q1_bottom)'
.meas tran q_fall_q1_v param='max(fast_q_fall_q1_v, slow_q_fall_q1_v)'
.meas tran fast_q_rise_q1_held find v(q_fast) at=37n
.meas tran fast_q_rise_q1_top max v(q_fast) from=37n to=43n
.meas tran fast_q_rise_q1_bottom min v(q_fast) from=37n to=43n
.meas tran fast_q_rise_q1_v
+ param='max(fast_q_rise_q1_top-fast_q_rise_q1_held, fast_q_rise_q1_held-fast_q_rise_q1_bottom)'
.meas tran slow_q_rise_q1_held find v(q_slow) at=37n
.meas tran slow_q_rise_q1_top max v(q_slow) from=37n to=43n
.meas tran slow_q_rise_q1_bottom min v(q_slow) from=37n to=43n
.meas tran slow_q_rise_q1_v
+ param='max(slow_q_rise_q1_top-slow_q_rise_q1_held, slow_q_rise_q1_held-slow_q_rise_q1_bottom)'
.meas tran q_rise_q1_v param='max(fast_q_rise_q1_v, slow_q_rise_q1_v)'

* output_bar, the dynamic node of the output stage
.meas tran fast_output_bar_rise_q0_held find v(xfast.output_bar) at=13n
.meas tran fast_output_bar_rise_q0_top max v(xfast.output_bar) from=13n to=19n
.meas tran fast_output_bar_rise_q0_bottom min v(xfast.output_bar) from=13n to=19n
.meas tran fast_output_bar_rise_q0_v
+ param='max(fast_output_bar_rise_q0_top-fast_output_bar_rise_q0_held,
+ fast_output_bar_rise_q0_held-fast_output_bar_rise_q0_bottom)'
.meas tran slow_output_bar_rise_q0_held find v(xslow.output_bar) at=13n
.meas tran slow_output_bar_rise_q0_top max v(xslow.output_bar) from=13n to=19n
.meas tran slow_output_bar_rise_q0_bottom min v(xslow.output_bar) from=13n to=19n
.meas tran slow_output_bar_rise_q0_v
+ param='max(slow_output_bar_rise_q0_top-slow_output_bar_rise_q0_held,
+ slow_output_bar_rise_q0_held-slow_output_bar_rise_q0_bottom)'
.meas tran output_bar_rise_q0_v param='max(fast_output_bar_rise_q0_v, slow_output_bar_rise_q0_v)'
.meas tran fast_output_bar_fall_q0_held find v(xfast.output_bar) at=19n
.meas tran fast_output_bar_fall_q0_top max v(xfast.output_bar) from=19n to=24n
.meas tran fast_output_bar_fall_q0_bottom min v(xfast.output_bar) from=19n to=24n
.meas tran fast_output_bar_fall_q0_v
+ param='max(fast_output_bar_fall_q0_top-fast_output_bar_fall_q0_held,
+ fast_output_bar_fall_q0_held-fast_output_bar_fall_q0_bottom)'
.meas tran slow_output_bar_fall_q0_held find v(xslow.output_bar) at=19n
.meas tran slow_output_bar_fall_q0_top max v(xslow.output_bar) from=19n to=24n
.meas tran slow_output_bar_fall_q0_bottom min v(xslow.output_bar) from=19n to=24n
.meas tran slow_output_bar_fall_q0_v
+ param='max(slow_output_bar_fall_q0_top-slow_output_bar_fall_q0_held,
+ slow_output_bar_fall_q0_held-slow_output_bar_fall_q0_bottom)'
.meas tran output_bar_fall_q0_v param='max(fast_output_bar_fall_q0_v, slow_output_bar_fall_q0_v)'
.meas tran fast_output_bar_fall_q1_held find v(xfast.output_bar) at=31n
.meas tran fast_output_bar_fall_q1_top max v(xfast.output_bar) from=31n to=36n
.meas tran fast_output_bar_fall_q1_bottom min v(xfast.output_bar) from=31n to=36n
.meas tran fast_output_bar_fall_q1_v
+ param='max(fast_output_bar_fall_q1_top-fast_output_bar_fall_q1_held,
+ fast_output_bar_fall_q1_held-fast_output_bar_fall_q1_bottom)'
.meas tran slow_output_bar_fall_q1_held find v(xslow.output_bar) at=31n
.meas tran slow_output_bar_fall_q1_top max v(xslow.output_bar) from=31n to=36n
.meas tran slow_output_bar_fall_q1_bottom min v(xslow.output_bar) from=31n to=36n
.meas tran slow_output_bar_fall_q1_v
+ param='max(slow_output_bar_fall_q1_top-slow_output_bar_fall_q1_held,
+ slow_output_bar_fall_q1_held-slow_output_bar_fall_q1_bottom)'
.meas tran output_bar_fall_q1_v param='max(fast_output_bar_fall_q1_v, slow_output_bar_fall_q1_v)'
.meas tran fast_output_bar_rise_q1_held find v(xfast.output_bar) at=37n
.meas tran fast_output_bar_rise_q1_top max v(xfast.output_bar) from=37n to=43n
.meas tran fast_output_bar_rise_q1_bottom min v(xfast.output_bar) from=37n to=43n
.meas tran fast_output_bar_rise_q1_v
+ param='max(fast_output_bar_rise_q1_top-fast_output_bar_rise_q1_held,
+ fast_output_bar_rise_q1_held-fast_output_bar_rise_q1_bottom)'
.meas tran slow_output_bar_rise_q1_held find v(xslow.output_bar) at=37n
.meas tran slow_output_bar_rise_q1_top max v(xslow.output_bar) from=37n to=43n
.meas tran slow_output_bar_rise_q1_bottom min v(xslow.output_bar) from=37n to=43n
.meas tran slow_output_bar_rise_q1_v
+ param='max(slow_output_bar_rise_q1_top-slow_output_bar_rise_q1_held,
+ slow_output_bar_rise_q1_held-slow_output_bar_rise_q1_bottom)'
.meas tran output_bar_rise_q1_v param='max(fast_output_bar_rise_q1_v, slow_output_bar_rise_q1_v)'

* precharged where it holds 1
.meas tran fast_precharged_fall_q1_held find v(xfast.precharged) at=31n
.meas tran fast_precharged_fall_q1_top max v(xfast.precharged) from=31n to=36n
.meas tran fast_precharged_fall_q1_bottom min v(xfast.precharged) from=31n to=36n
.meas tran fast_precharged_fall_q1_v
+ param='max(fast_precharged_fall_q1_top-fast_precharged_fall_q1_held,
+ fast_precharged_fall_q1_held-fast_precharged_fall_q1_bottom)'
.meas tran slow_precharged_fall_q1_held find v(xslow.precharged) at=31n
.meas tran slow_precharged_fall_q1_top max v(xslow.precharged) from=31n to=36n
.meas tran slow_precharged_fall_q1_bottom min v(xslow.precharged) from=31n to=36n
.meas tran slow_precharged_fall_q1_v
+ param='max(slow_precharged_fall_q1_top-slow_precharged_fall_q1_held,
+ slow_precharged_fall_q1_held-slow_precharged_fall_q1_bottom)'
.meas tran precharged_fall_q1_v param='max(fast_precharged_fall_q1_v, slow_precharged_fall_q1_v)'
.meas tran fast_precharged_rise_q1_held find v(xfast.precharged) at=37n
.meas tran fast_precharged_rise_q1_top max v(xfast.precharged) from=37n to=43n
.meas tran fast_precharged_rise_q1_bottom min v(xfast.precharged) from=37n to=43n
.meas tran fast_precharged_rise_q1_v
+ param='max(fast_precharged_rise_q1_top-fast_precharged_rise_q1_held,
+ fast_precharged_rise_q1_held-fast_precharged_rise_q1_bottom)'
.meas tran slow_precharged_rise_q1_held find v(xslow.precharged) at=37n
.meas tran slow_precharged_rise_q1_top max v(xslow.precharged) from=37n to=43n
.meas tran slow_precharged_rise_q1_bottom min v(xslow.precharged) from=37n to=43n
.meas tran slow_precharged_rise_q1_v
+ param='max(slow_precharged_rise_q1_top-slow_precharged_rise_q1_held,
+ slow_precharged_rise_q1_held-slow_precharged_rise_q1_bottom)'
.meas tran precharged_rise_q1_v param='max(fast_precharged_rise_q1_v, slow_precharged_rise_q1_v)'

.meas tran q_worst_v param='max(max(q_rise_q0_v, q_fall_q0_v), max(q_fall_q1_v, q_rise_q1_v))'
.end
