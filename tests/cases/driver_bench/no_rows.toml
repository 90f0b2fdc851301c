# The bench is listed, and no row uses it
[[bench]]
name = "clkdrv"
deck = "benches/clkdrv.sp"
