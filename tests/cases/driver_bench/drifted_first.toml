# The first row's largest slew lies just past the grid's
[[bench]]
name = "clkdrv"
deck = "benches/clkdrv.sp"

[[spec]]
name = "clk_rise_slew_tt"
figure = "clkdrv.clk_rise_slew"
max = 80
at = {ck_slew = [0.01, 0.04, 0.15, 0.5, 1.5001]}

[[spec]]
name = "rise_skew_ss"
figure = "clkdrv.rise_skew"
min = -40
max = 40
at = {ck_slew = [0.01, 0.04, 0.15, 0.5, 1.5]}
