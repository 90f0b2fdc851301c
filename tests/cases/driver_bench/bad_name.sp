* Clock driver figures with a name that starts with a digit
.meas tran 2skew param='(t_clkb_fall - t_clk_rise)*1e12'
.end
