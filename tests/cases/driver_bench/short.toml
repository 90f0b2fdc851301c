# Every row leaves out the grid's slowest slew
[[bench]]
name = "clkdrv"
deck = "benches/clkdrv.sp"

[[spec]]
name = "clk_rise_slew_tt"
figure = "clkdrv.clk_rise_slew"
max = 80
at = {ck_slew = [0.01, 0.04, 0.15, 0.5]}
