* Clock driver figures with an unclosed expression
.meas tran rise_skew param='(t_clkb_fall - t_clk_rise)*1e12
.end
