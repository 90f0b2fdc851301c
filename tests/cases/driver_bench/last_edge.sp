* Clock driver figures read at the last edge
.meas tran t_clk_rise when v(xcol.clk)={0.5*vdd} rise=last
.end
