* busk_sdff_1 CLK high pulse
* Set before this part: vdd, clock_ramp, clock_at, stop and the pulse widths
* far, pass and fail between the clock's mid-swings.

* Supply, and D high with scan off
vvpwr vpwr 0 {vdd}
vd d 0 {vdd}

* One clock pair for each width
vclk_far clk_far 0 pwl(0 0 {clock_at - clock_ramp/2} 0 {clock_at + clock_ramp/2} {vdd}
+ {clock_at + far - clock_ramp/2} {vdd} {clock_at + far + clock_ramp/2} 0)
vclkb_far clkb_far 0 pwl(0 {vdd} {clock_at - clock_ramp/2} {vdd} {clock_at + clock_ramp/2} 0
+ {clock_at + far - clock_ramp/2} 0 {clock_at + far + clock_ramp/2} {vdd})
vclk_pass clk_pass 0 pwl(0 0 {clock_at - clock_ramp/2} 0 {clock_at + clock_ramp/2} {vdd}
+ {clock_at + pass - clock_ramp/2} {vdd} {clock_at + pass + clock_ramp/2} 0)
vclkb_pass clkb_pass 0 pwl(0 {vdd} {clock_at - clock_ramp/2} {vdd} {clock_at + clock_ramp/2} 0
+ {clock_at + pass - clock_ramp/2} 0 {clock_at + pass + clock_ramp/2} {vdd})
vclk_fail clk_fail 0 pwl(0 0 {clock_at - clock_ramp/2} 0 {clock_at + clock_ramp/2} {vdd}
+ {clock_at + fail - clock_ramp/2} {vdd} {clock_at + fail + clock_ramp/2} 0)
vclkb_fail clkb_fail 0 pwl(0 {vdd} {clock_at - clock_ramp/2} {vdd} {clock_at + clock_ramp/2} 0
+ {clock_at + fail - clock_ramp/2} 0 {clock_at + fail + clock_ramp/2} {vdd})

* Three flops with Q open
xfar d 0 0 clk_far clkb_far q_far vpwr 0 busk_sdff_1
xpass d 0 0 clk_pass clkb_pass q_pass vpwr 0 busk_sdff_1
xfail d 0 0 clk_fail clkb_fail q_fail vpwr 0 busk_sdff_1

* Start every slave low, with the clock low and the master open
.ic v(xfar.s1)=0 v(xfar.s2)={vdd}
.ic v(xpass.s1)=0 v(xpass.s2)={vdd}
.ic v(xfail.s1)=0 v(xfail.s2)={vdd}

.option method=gear reltol=1e-4 noinit
.tran 0.5p {stop} 0 5p

* Clock to Q at mid-swing, a second crossing of Q, and Q over the last 0.2 ns
.meas tran delay_far trig v(clk_far) val={vdd/2} rise=1 targ v(q_far) val={vdd/2} cross=1
.meas tran again_far when v(q_far)={vdd/2} cross=2
.meas tran least_far min v(q_far) from={stop - 0.2n} to={stop}
.meas tran most_far max v(q_far) from={stop - 0.2n} to={stop}
.meas tran delay_pass trig v(clk_pass) val={vdd/2} rise=1 targ v(q_pass) val={vdd/2} cross=1
.meas tran again_pass when v(q_pass)={vdd/2} cross=2
.meas tran least_pass min v(q_pass) from={stop - 0.2n} to={stop}
.meas tran most_pass max v(q_pass) from={stop - 0.2n} to={stop}
.meas tran delay_fail trig v(clk_fail) val={vdd/2} rise=1 targ v(q_fail) val={vdd/2} cross=1
.meas tran again_fail when v(q_fail)={vdd/2} cross=2
.meas tran least_fail min v(q_fail) from={stop - 0.2n} to={stop}
.meas tran most_fail max v(q_fail) from={stop - 0.2n} to={stop}
.end
