* Clock driver figures of the second period
.meas tran t_clk_rise when v(xcol.clk)={0.5*vdd} rise=2
.meas tran t_clkb_fall when v(xcol.clkb)={0.5*vdd} fall=2
.meas tran s_clk_rise trig v(xcol.clk) val={0.2*vdd} rise=2
+ targ v(xcol.clk) val={0.8*vdd} rise=3
.meas tran rise_skew param='(t_clkb_fall - t_clk_rise)*1e12'
.end
