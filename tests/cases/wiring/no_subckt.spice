* pair, with no .subckt line
Cw0 A B 2e-15
