* Clock driver measure with no condition
.meas tran t_clk_rise
.end
