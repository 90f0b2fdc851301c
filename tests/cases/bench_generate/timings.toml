# Made-up round times in seconds, four rounds so every median is a mean of two

[[round]]
total = 7.0
cells = { busk_sdff_1 = 3.0, busk_clkdrv = 2.5, busk_endcap = 0.004, busk_sdff_1_col16 = 0.5 }

[[round]]
total = 12.5
cells = { busk_sdff_1 = 6.0, busk_clkdrv = 4.0, busk_endcap = 0.008, busk_sdff_1_col16 = 1.5 }

[[round]]
total = 6.0
cells = { busk_sdff_1 = 2.0, busk_clkdrv = 2.0, busk_endcap = 0.002, busk_sdff_1_col16 = 0.4 }

[[round]]
total = 8.0
cells = { busk_sdff_1 = 4.0, busk_clkdrv = 3.5, busk_endcap = 0.006, busk_sdff_1_col16 = 0.6 }
