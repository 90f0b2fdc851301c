# A row that runs at the deck's default slew alone
[[bench]]
name = "clkdrv"
deck = "benches/clkdrv.sp"

[[spec]]
name = "clk_rise_slew_tt"
figure = "clkdrv.clk_rise_slew"
max = 80
