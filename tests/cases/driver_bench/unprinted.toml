# One row names a figure that the deck never prints
[[bench]]
name = "clkdrv"
deck = "benches/clkdrv.sp"

[[spec]]
name = "clk_rise_slew_tt"
figure = "clkdrv.clk_rise_slew"
max = 80
at = {ck_slew = [0.01, 0.04, 0.15, 0.5, 1.5]}

[[spec]]
name = "clk_slew_tt"
figure = "clkdrv.clk_slew"
max = 80
at = {ck_slew = [0.01, 0.04, 0.15, 0.5, 1.5]}
