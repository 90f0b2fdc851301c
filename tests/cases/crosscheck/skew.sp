* busk_clkdrv skew into the routed block's CLK and CLKB loads
* Set before this part: vdd, ck_ramp, rise_at, fall_at, clk_load, clkb_load
* and stop. CK starts low, so CLK starts low and CLKB high.

vvpwr vpwr 0 {vdd}
vck ck 0 pwl(0 0 {rise_at - ck_ramp/2} 0 {rise_at + ck_ramp/2} {vdd} {fall_at - ck_ramp/2} {vdd} {fall_at + ck_ramp/2} 0)
xdut ck clk clkb vpwr 0 busk_clkdrv
cclk clk 0 {clk_load}
cclkb clkb 0 {clkb_load}

.option method=gear reltol=1e-4
.tran 0.5p {stop} 0 5p

* Half-swing crossings after each CK edge
.meas tran clk_rise when v(clk)={vdd/2} rise=1
.meas tran clkb_fall when v(clkb)={vdd/2} fall=1
.meas tran clk_fall when v(clk)={vdd/2} fall=1
.meas tran clkb_rise when v(clkb)={vdd/2} rise=1
.end
