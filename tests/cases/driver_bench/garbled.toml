# A unit after a number is not TOML, so this file does not parse
[[spec]]
name = "clk_rise_slew_tt"
figure = "clkdrv.clk_rise_slew"
max = 80 ps
