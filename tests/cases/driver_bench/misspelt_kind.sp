* Clock driver figures with a misspelt measure kind
.meas tran rise_skew pram='(t_clkb_fall - t_clk_rise)*1e12'
.end
