* Clock driver figures with a slew that has no target
.meas tran s_clk_rise trig v(xcol.clk) val={0.2*vdd} rise=1
.end
