* Clock driver figures whose target takes the first crossing
.meas tran t_clk_rise when v(xcol.clk)={0.5*vdd} rise=2
.meas tran s_clk_rise trig v(xcol.clk) val={0.2*vdd} rise=2
+ targ v(xcol.clk) val={0.8*vdd}
.end
