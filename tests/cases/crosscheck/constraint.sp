* busk_sdff_1 D against the rising CLK edge
* Set before this part: vdd, clock_ramp, data_ramp, clock_at, stop, d_before,
* d_after, q_start and the data offsets far, pass and fail from the clock's
* mid-swing (negative is before the clock).

* Supply and clock pair
vvpwr vpwr 0 {vdd}
vclk clk 0 pwl(0 0 {clock_at - clock_ramp/2} 0 {clock_at + clock_ramp/2} {vdd})
vclkb clkb 0 pwl(0 {vdd} {clock_at - clock_ramp/2} {vdd} {clock_at + clock_ramp/2} 0)

* Side states, SI low and high with scan off
vsi_low si_low 0 0
vsi_high si_high 0 {vdd}

* Data far from the edge, at the passing offset and at the failing offset
vd_far d_far 0 pwl(0 {d_before} {clock_at + far - data_ramp/2} {d_before} {clock_at + far + data_ramp/2} {d_after})
vd_pass d_pass 0 pwl(0 {d_before} {clock_at + pass - data_ramp/2} {d_before} {clock_at + pass + data_ramp/2} {d_after})
vd_fail d_fail 0 pwl(0 {d_before} {clock_at + fail - data_ramp/2} {d_before} {clock_at + fail + data_ramp/2} {d_after})

* Six flops with Q open
xfar_low d_far si_low 0 clk clkb q_far_low vpwr 0 busk_sdff_1
xpass_low d_pass si_low 0 clk clkb q_pass_low vpwr 0 busk_sdff_1
xfail_low d_fail si_low 0 clk clkb q_fail_low vpwr 0 busk_sdff_1
xfar_high d_far si_high 0 clk clkb q_far_high vpwr 0 busk_sdff_1
xpass_high d_pass si_high 0 clk clkb q_pass_high vpwr 0 busk_sdff_1
xfail_high d_fail si_high 0 clk clkb q_fail_high vpwr 0 busk_sdff_1

* Start every slave at q_start, with the clock low and the master open
.ic v(xfar_low.s1)={q_start} v(xfar_low.s2)={vdd - q_start}
.ic v(xpass_low.s1)={q_start} v(xpass_low.s2)={vdd - q_start}
.ic v(xfail_low.s1)={q_start} v(xfail_low.s2)={vdd - q_start}
.ic v(xfar_high.s1)={q_start} v(xfar_high.s2)={vdd - q_start}
.ic v(xpass_high.s1)={q_start} v(xpass_high.s2)={vdd - q_start}
.ic v(xfail_high.s1)={q_start} v(xfail_high.s2)={vdd - q_start}

.option method=gear reltol=1e-4 noinit
.tran 0.5p {stop} 0 5p

* Clock to Q at mid-swing, a second crossing of Q, and Q over the last 0.2 ns
.meas tran delay_far_low trig v(clk) val={vdd/2} rise=1 targ v(q_far_low) val={vdd/2} cross=1
.meas tran again_far_low when v(q_far_low)={vdd/2} cross=2
.meas tran least_far_low min v(q_far_low) from={stop - 0.2n} to={stop}
.meas tran most_far_low max v(q_far_low) from={stop - 0.2n} to={stop}
.meas tran delay_pass_low trig v(clk) val={vdd/2} rise=1 targ v(q_pass_low) val={vdd/2} cross=1
.meas tran again_pass_low when v(q_pass_low)={vdd/2} cross=2
.meas tran least_pass_low min v(q_pass_low) from={stop - 0.2n} to={stop}
.meas tran most_pass_low max v(q_pass_low) from={stop - 0.2n} to={stop}
.meas tran delay_fail_low trig v(clk) val={vdd/2} rise=1 targ v(q_fail_low) val={vdd/2} cross=1
.meas tran again_fail_low when v(q_fail_low)={vdd/2} cross=2
.meas tran least_fail_low min v(q_fail_low) from={stop - 0.2n} to={stop}
.meas tran most_fail_low max v(q_fail_low) from={stop - 0.2n} to={stop}
.meas tran delay_far_high trig v(clk) val={vdd/2} rise=1 targ v(q_far_high) val={vdd/2} cross=1
.meas tran again_far_high when v(q_far_high)={vdd/2} cross=2
.meas tran least_far_high min v(q_far_high) from={stop - 0.2n} to={stop}
.meas tran most_far_high max v(q_far_high) from={stop - 0.2n} to={stop}
.meas tran delay_pass_high trig v(clk) val={vdd/2} rise=1 targ v(q_pass_high) val={vdd/2} cross=1
.meas tran again_pass_high when v(q_pass_high)={vdd/2} cross=2
.meas tran least_pass_high min v(q_pass_high) from={stop - 0.2n} to={stop}
.meas tran most_pass_high max v(q_pass_high) from={stop - 0.2n} to={stop}
.meas tran delay_fail_high trig v(clk) val={vdd/2} rise=1 targ v(q_fail_high) val={vdd/2} cross=1
.meas tran again_fail_high when v(q_fail_high)={vdd/2} cross=2
.meas tran least_fail_high min v(q_fail_high) from={stop - 0.2n} to={stop}
.meas tran most_fail_high max v(q_fail_high) from={stop - 0.2n} to={stop}
.end
