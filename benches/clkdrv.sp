* Clock driver bench

* Set the CK edge
* ck_slew is the 20 to 80 % slew in ns, so the full ramp lasts ck_slew / 0.6.
* The default is for a run by hand. Each row's at sets ck_slew after it, and the last .param wins.
.param ck_slew=0.15
.param ck_ramp={ck_slew/0.6}
.param ck_delay=0.2
.param ck_high=1
.param ck_period={2*(ck_ramp + ck_high)}
.param ck_stop={ck_delay + 2*ck_period}

* Feed the column
vpwr vpwr 0 {vdd}

* Clock CK for two periods
vck ck 0 pulse(0 {vdd} {ck_delay*1n} {ck_ramp*1n} {ck_ramp*1n} {ck_high*1n} {ck_period*1n})

* Hold scan off, data low and reset released, with Q open
xcol ck 0 vpwr vpwr 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ vpwr 0 busk_sdff_1_col16

.tran 5p {ck_stop*1n}

* Find the mid-swing crossings of the second period
* The first rising edge loads the held data into every bit, and the bits'
* switching slows CLK, so every figure is read one full period later.
.meas tran t_ck_rise when v(ck)={0.5*vdd} rise=2
.meas tran t_ck_fall when v(ck)={0.5*vdd} fall=2
.meas tran t_clk_rise when v(xcol.clk)={0.5*vdd} rise=2
.meas tran t_clk_fall when v(xcol.clk)={0.5*vdd} fall=2
.meas tran t_clkb_rise when v(xcol.clkb)={0.5*vdd} rise=2
.meas tran t_clkb_fall when v(xcol.clkb)={0.5*vdd} fall=2

* Time the output edges from 20 to 80 %
.meas tran s_clk_rise trig v(xcol.clk) val={0.2*vdd} rise=2 targ v(xcol.clk) val={0.8*vdd} rise=2
.meas tran s_clk_fall trig v(xcol.clk) val={0.8*vdd} fall=2 targ v(xcol.clk) val={0.2*vdd} fall=2
.meas tran s_clkb_rise trig v(xcol.clkb) val={0.2*vdd} rise=2 targ v(xcol.clkb) val={0.8*vdd} rise=2
.meas tran s_clkb_fall trig v(xcol.clkb) val={0.8*vdd} fall=2 targ v(xcol.clkb) val={0.2*vdd} fall=2

* Report slews, skews and delays in ps
* A skew is signed and is positive where CLKB crosses after CLK.
.meas tran clk_rise_slew param='s_clk_rise*1e12'
.meas tran clk_fall_slew param='s_clk_fall*1e12'
.meas tran clkb_rise_slew param='s_clkb_rise*1e12'
.meas tran clkb_fall_slew param='s_clkb_fall*1e12'
.meas tran rise_skew param='(t_clkb_fall - t_clk_rise)*1e12'
.meas tran fall_skew param='(t_clkb_rise - t_clk_fall)*1e12'
.meas tran ck_to_clk_rise param='(t_clk_rise - t_ck_rise)*1e12'
.meas tran ck_to_clk_fall param='(t_clk_fall - t_ck_fall)*1e12'
.meas tran ck_to_clkb_fall param='(t_clkb_fall - t_ck_rise)*1e12'
.meas tran ck_to_clkb_rise param='(t_clkb_rise - t_ck_fall)*1e12'

.end
